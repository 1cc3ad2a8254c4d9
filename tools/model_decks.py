import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UPPER_LEVELS = ["ip/osc_ptat.spice", "ip/osc_con.spice", "ip/tfc_analog.spice"]
TEMPERATURES = (37, 0, 85)  # in run order: the first point learns the start offsets
R0_PROBE_V = 0.056

# Effective comparator, latch and reset delays of the near-lock start. The trim
# deck's 63 and 76 ns left the block oscillators 10 and 15 mV above lock at tt,
# 37 C, so the first point starts from 68 and 86 ns.
DELAY_PTAT_S = 68e-9
DELAY_CON_S = 86e-9
TIMING_CAP_F = 1e-12
RELEASE_US = 16


def upper_levels():
    """The levels above the leaf cells, without their includes, since the netlist holds the leaves."""
    text = []
    for name in UPPER_LEVELS:
        lines = (ROOT / name).read_text().splitlines()
        text += [line for line in lines if not re.match(r"\s*\.inc", line, re.I)]
    return "\n".join(text)


def pmos(name, drain, gate, source, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_01v8_lvt w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def bench_copy():
    """A cascoded 1:1 PMOS copy of a bench current, with the units of ptat_gen's mirror."""
    lines = [".subckt bench_copy vdd out iset=1u",
             "IREF gate 0 {iset}",
             "IBIAS cas 0 {iset/5}",
             pmos("XBIAS", "cas", "cas", "vdd", 3, 8),
             pmos("XREFT", "sref", "gate", "vdd", 160, 8),
             pmos("XREFC", "gate", "cas", "sref", 80, 2),
             pmos("XOUTT", "sout", "gate", "vdd", 160, 8),
             pmos("XOUTC", "out", "cas", "sout", 80, 2),
             ".ends bench_copy"]
    return "\n".join(lines)


def block_deck(header, netlist, vdd, vref, first_periods, periods, temperatures=TEMPERATURES, offsets=(0.0, 0.0)):
    resistor_chain = "\n".join(
        f"XRC{index} {'irc' if index == 1 else f'rc{index - 1}'} {'0' if index == 9 else f'rc{index}'} 0 "
        f"sky130_fd_pr__res_high_po_0p35 l=28" for index in range(1, 10))
    points = " ".join(str(celsius) for celsius in temperatures)
    return f"""* model block benches: ptat_gen with its loads, osc_ptat and osc_con from bench mirrors
.include {header}
.include {netlist}
{upper_levels()}
{bench_copy()}

* SUPPLIES AND POWER-DOWN
* ptat_gen has its own PD so that its release can run with both oscillators held off.
.param osc_off=0 release=0 ptat_off=0
VDD vdd 0 {vdd}
VPD pd_src 0 {{{vdd}*osc_off}}
RPD pd_src pd 1k
VPDB pdb_src 0 {{{vdd}*(1 - osc_off)}}
RPDB pdb_src pdb 1k
VPDPT pdpt_src 0 PWL(0 {{{vdd}*release}} 1u {{{vdd}*release}} 1.01u {{{vdd}*ptat_off}})
RPDPT pdpt_src pdpt 1k
VREFP vref_p_src 0 {vref}
RVREFP vref_p_src vref_p 50
VREFC vref_c_src 0 {vref}
RVREFC vref_c_src vref_c 50

* PTAT GENERATOR WITH ITS LOADS
* Both charge outputs sit at the ramp average, IREF_C drives R_C and the bias
* outputs drive the oscillators' bias diodes.
XPTAT vdd 0 pdpt ichg_p ichg_c iref_c nb_p nb_c ptat_gen
RCHP ichg_p chp 1k
VCHP chp 0 0.5
RCHC ichg_c chc 1k
VCHC chc 0 0.5
VIRC iref_c irc 0
{resistor_chain}
XNBP nb_p nb_p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBC nb_c nb_c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwichp ichg_p 0 15f
cwichc ichg_c 0 15f
cwiref iref_c 0 15f

* R0 REPLICA
VR0 r0rep 0 {R0_PROBE_V}
XR0REP r0rep 0 0 sky130_fd_pr__res_high_po_0p35 l=28

* OSC-PTAT FROM A BENCH MIRROR
.param ichg_p=1.94u ib_p=1.94u
XCPP vdd op_chg bench_copy iset={{ichg_p}}
XCPB vdd op_ib bench_copy iset={{ib_p}}
VAPC op_chg osc_p_ichg 0
VAPB op_ib osc_p_ib 0
cwoichp osc_p_ichg 0 15f
cwoibp osc_p_ib 0 15f
XOSCP vdd 0 pd pdb vref_p osc_p_ib osc_p_ichg clk_p osc_ptat
XLDP clk_p 0 0 vdd vdd clk_p_buf sky130_fd_sc_hd__buf_1

* OSC-CON FROM A BENCH MIRROR
.param ichg_c=1.55u iref_c=1.94u ib_c=1.94u
XCCC vdd oc_chg bench_copy iset={{ichg_c}}
XCCR vdd oc_ref bench_copy iset={{iref_c}}
XCCB vdd oc_ib bench_copy iset={{ib_c}}
VACC oc_chg osc_c_ichg 0
VACR oc_ref osc_c_iref 0
VACB oc_ib osc_c_ib 0
cwoichc osc_c_ichg 0 15f
cwoiref osc_c_iref 0 15f
cwoibc osc_c_ib 0 15f
XOSCC vdd 0 pd pdb vref_c osc_c_ib osc_c_ichg osc_c_iref clk_c osc_con
XLDC clk_c 0 0 vdd vdd clk_c_buf sky130_fd_sc_hd__buf_1

* NEAR-LOCK START
* Each transient starts with V_C at 2 target - slope delay + offset, the OTA
* output stage at its balanced gate voltage, B in reset and A 30 mV below V_C,
* so that A trips at once and B's full ramp gives the first rising edge.
.param vc_p=0.9 vc_c=0.9 ramp_p=0.5 ramp_c=0.5 n1_p=0.6 n1_c=0.6
.ic v(xoscp.vc)={{vc_p}} v(xoscc.vc)={{vc_c}}
.ic v(xoscp.xota.n1)={{n1_p}} v(xoscc.xota.n1)={{n1_c}}
.ic v(xoscp.xcore.ca)={{ramp_p}} v(xoscp.xcore.cb)=0
.ic v(xoscc.xcore.ca)={{ramp_c}} v(xoscc.xcore.cb)=0
.ic v(xoscp.xcore.n1)=0 v(xoscp.xcore.n2)={vdd}
.ic v(xoscc.xcore.n1)=0 v(xoscc.xcore.n2)={vdd}

.save v(clk_p) v(clk_c) v(xoscp.vc) v(xoscc.vc) i(vapc) i(vacc) i(vacr)
.save v(xptat.r0p) v(xptat.r0n) i(vr0) i(vchp) i(vchc) i(virc) v(iref_c)
.save v(pdpt) v(xoscp.vtgt) v(osc_c_iref) v(xoscp.xota.n0) v(xoscc.xota.n0)
.options trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
set points = block_points.txt
echo "vdd = {vdd}" > $points
set offset_p = {offsets[0]}
set offset_c = {offsets[1]}
set slope_p = 0
set slope_c = 0
set last_t = -100
set periods = {first_periods}

foreach t {points}

  * PTAT GENERATOR
  * A reset takes the temperature back to the deck's own, so it is set after each one.
  reset
  option temp=$t
  tran 0.1n 0.2n
  let r0 = {R0_PROBE_V}/abs(i(vr0)[0])
  let unit = (v(xptat.r0p)[0] - v(xptat.r0n)[0])/r0
  let out_p = i(vchp)[0]
  let out_c = i(vchc)[0]
  let out_r = i(virc)[0]
  let target = v(iref_c)[0]
  echo "unit_$t = $&unit" >> $points
  echo "ichg_p_$t = $&out_p" >> $points
  echo "ichg_c_$t = $&out_c" >> $points
  echo "iref_c_$t = $&out_r" >> $points
  echo "r0_$t = $&r0" >> $points
  echo "rc_target_$t = $&target" >> $points

  * OPERATING POINT OF THE OSCILLATORS
  * Each bench mirror copies its ptat_gen output, and both ramps sit at their targets.
  alterparam ichg_p = $&out_p
  alterparam ib_p = $&unit
  alterparam ichg_c = $&out_c
  alterparam iref_c = $&out_r
  alterparam ib_c = $&unit
  let target = 5/12*{vref}
  alterparam ramp_p = $&target
  let target = out_r*9*r0
  alterparam ramp_c = $&target
  destroy
  reset
  option temp=$t
  tran 0.1n 0.2n
  let base_p = 2*v(xoscp.vtgt)[0] - abs(i(vapc)[0])/{TIMING_CAP_F}*{DELAY_PTAT_S}
  let base_c = 2*v(osc_c_iref)[0] - abs(i(vacc)[0])/{TIMING_CAP_F}*{DELAY_CON_S}
  let period_c = 4*{TIMING_CAP_F}*v(osc_c_iref)[0]/abs(i(vacc)[0]) + 2*{DELAY_CON_S}
  let period_p = 4*{TIMING_CAP_F}*v(xoscp.vtgt)[0]/abs(i(vapc)[0]) + 2*{DELAY_PTAT_S}
  let period = period_c
  if period_p > period_c
    let period = period_p
  end
  alterparam n1_p = $&v(xoscp.xota.n0)[0]
  alterparam n1_c = $&v(xoscc.xota.n0)[0]
  let step = $t - $last_t
  let try_p = $offset_p + $slope_p*step
  let try_c = $offset_c + $slope_c*step
  let vc = base_p + try_p
  alterparam vc_p = $&vc
  let ramp = vc - 0.03
  alterparam ramp_p = $&ramp
  let vc = base_c + try_c
  alterparam vc_c = $&vc
  let ramp = vc - 0.03
  alterparam ramp_c = $&ramp
  let stop = $periods*period
  set stop = $&stop
  set try_p = $&try_p
  set try_c = $&try_c
  set step = $&step
  destroy

  * OSCILLATORS
  alterparam ptat_off = 1
  reset
  option temp=$t
  tran 1n $stop
  set wave = block_$t
  wrdata {{$wave}}.txt v(clk_p) v(clk_c) v(xoscp.vc) v(xoscc.vc) i(vapc) i(vacc) i(vacr)

  * OFFSET NEEDED HERE
  * V_C at the first and the last rising edge of its own clock. A move of the
  * start moves the first sample by about 0.8 times as much.
  let half = {vdd}/2
  meas tran first_p when v(clk_p)=$&half rise=1
  meas tran last_p when v(clk_p)=$&half rise=last
  meas tran first_c when v(clk_c)=$&half rise=1
  meas tran last_c when v(clk_c)=$&half rise=last
  meas tran vfirst_p find v(xoscp.vc) at=$&first_p
  meas tran vlast_p find v(xoscp.vc) at=$&last_p
  meas tran vfirst_c find v(xoscc.vc) at=$&first_c
  meas tran vlast_c find v(xoscc.vc) at=$&last_c
  let need_p = $try_p + (vlast_p - vfirst_p)/0.8
  let need_c = $try_c + (vlast_c - vfirst_c)/0.8
  if $last_t > -50
    let slope = (need_p - $offset_p)/$step
    set slope_p = $&slope
    let slope = (need_c - $offset_c)/$step
    set slope_c = $&slope
  end
  set offset_p = $&need_p
  set offset_c = $&need_c
  echo "start_p_$t = $try_p" >> $points
  echo "start_c_$t = $try_c" >> $points
  echo "need_p_$t = $offset_p" >> $points
  echo "need_c_$t = $offset_c" >> $points
  set last_t = $t
  set periods = {periods}
  alterparam ptat_off = 0
  destroy
  echo "cpu after point $t"
  shell python3 {ROOT}/tools/cpu_time.py
end

* PTAT RELEASE
* Both oscillators stay in power-down, and ptat_gen leaves it at 1 us.
alterparam osc_off = 1
alterparam release = 1
reset
option temp=37
tran 10n {RELEASE_US}u
let current = (v(xptat.r0p) - v(xptat.r0n))
wrdata release.txt current
destroy
echo "cpu after release"
shell python3 {ROOT}/tools/cpu_time.py
.endc
.end
"""
