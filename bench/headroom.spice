ikawaketherm headroom: PTAT current against a falling supply, ptat_gen with its next stages

* SUPPLY AND POWER-DOWN
VDD vdd 0 {vdd}
VPD pd_src 0 0
RPD pd_src pd 1k $ output impedance of the PD buffer

* CHARGE CURRENTS
* Both charge outputs are held at the ramp peak through a real source impedance.
RCHP ichg_p ichg_p_src 1k
VCHP ichg_p_src 0 1.2
RCHC ichg_c ichg_c_src 1k
VCHC ichg_c_src 0 1.2

* R_C LOAD
XRC1 iref_c rc1 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC2 rc1 rc2 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC3 rc2 rc3 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC4 rc3 rc4 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC5 rc4 rc5 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC6 rc5 rc6 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC7 rc6 rc7 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC8 rc7 rc8 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC9 rc8 0 0 sky130_fd_pr__res_high_po_0p35 l=28

* OSCILLATOR BIAS DIODES
XNBP nb_p nb_p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBC nb_c nb_c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

XDUT vdd 0 pd ichg_p ichg_c iref_c nb_p nb_c ptat_gen

* R0 REPLICA
* Same device and length as XR0, biased near dVBE, gives R0 at this corner.
VR0 r0rep 0 0.056
XR0REP r0rep 0 0 sky130_fd_pr__res_high_po_0p35 l=28
BTK tkel 0 V=temper+273.15
RTK tkel 0 1meg

* The 0.1% edge is as small as the default reltol, which moved the ss margin
* by 4 mV between two netlists with the same operating point.
.options reltol=1e-4

.control
set num_threads=1

* DESIGN VALUE AT THE CORNER SUPPLY
op
let vtop = v(vdd)
let r0 = 0.056/abs(i(vr0))
let i_top = (v(xdut.r0p)-v(xdut.r0n))/r0
let i_design = 8.617333e-5*v(tkel)*ln(8)/r0
let i_ua = i_top*1e6
let i_design_ua = i_design*1e6
let dead = 0
if abs(i_top/i_design - 1) > 0.1
  let dead = 1
end
set vtop_s = "$&vtop"
set r0_s = "$&r0"
set i_ua_s = "$&i_ua"
set i_design_s = "$&i_design_ua"
set dead_s = "$&dead"

* SUPPLY SWEEP DOWN
* A 10 mV sweep finds the first step past 0.1%, and a 2 mV sweep across that
* step places the edge. At tt, ss and ff this gave the margins of a single 2 mV
* sweep.
dc VDD $&vtop 1.2 -0.01
let iptat = (v(xdut.r0p)-v(xdut.r0n))/$r0_s
let i_start = iptat[0]
let dev = abs(iptat/i_start - 1)
let vmin = $vtop_s
let vfail = 0
let k = 0
let stop = 0
while (k < length(iptat)) & (stop = 0)
  if dev[k] > 1e-3
    let stop = 1
    let vfail = v(vdd)[k]
  else
    let vmin = v(vdd)[k]
  end
  let k = k + 1
end

* EDGE
if stop > 0
  set i_start_s = "$&i_start"
  dc VDD $&vmin $&vfail -0.002
  let ifine = (v(xdut.r0p)-v(xdut.r0n))/$r0_s
  let devfine = abs(ifine/$i_start_s - 1)
  let k = 0
  let stop = 0
  while (k < length(ifine)) & (stop = 0)
    if devfine[k] > 1e-3
      let stop = 1
    else
      let vmin = v(vdd)[k]
    end
    let k = k + 1
  end
end

* A loop far from its design value has no headroom to report.
let margin_mv = 1000*($vtop_s - vmin)
if $dead_s > 0
  let margin_mv = 0
end

echo "i_ua = $i_ua_s"
echo "i_design_ua = $i_design_s"
echo "margin_mv = $&margin_mv"

* CURRENT OVER THE SUPPLY RANGE
* The loop cascodes must hold I within 0.1% from 1.62 to 1.98 V. A dead loop
* gets no figure, so the row fails as missing.
dc VDD 1.98 1.62 -0.01
let ishift = (v(xdut.r0p)-v(xdut.r0n))
let ishift_pct = 100*(vecmax(ishift)-vecmin(ishift))/mean(ishift)
if $dead_s = 0
  echo "ishift_pct = $&ishift_pct"
end

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
