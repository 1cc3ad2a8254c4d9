ikawaketherm ota: VAF integrator loop gain of both oscillators at their locked V_C
.include ../ip/osc_ptat.spice
.include ../ip/osc_con.spice

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RVREF vref_src vref 50 $ output impedance of the bench reference

* POWER-DOWN DRIVE
VPD pd 0 0
VPDB pdb 0 {vdd}

* LOCKED OSCILLATOR
* Bench stand-ins for ptat_gen at the design current of the corner. ICHG comes
* from a PMOS mirror so that its node cannot rise above VDD.
BREF prefs 0 I=2u*(temper+273.15)/310.15
VSREF pref prefs 0 $ reads the design current
xmref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmchg ichg pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
BIB vdd ib I=2u*(temper+273.15)/310.15
xosc vdd 0 pd pdb vref ib ichg clk osc_ptat
xclkld clk 0 0 vdd vdd clkbuf sky130_fd_sc_hd__buf_1
cwclk clk 0 10f $ estimated wire load

* LOCKED OSC-CON
* Four mirror units against five for ICHG and five for IREF, as in ptat_gen
BREFC prefc 0 I=2u*(temper+273.15)/310.15
xmrefc prefc prefc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmchgc ichgc prefc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirc irefc prefc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
BIBC vdd ibc I=2u*(temper+273.15)/310.15
xoscc vdd 0 pd pdb vref ibc ichgc irefc clkc osc_con
xclkldc clkc 0 0 vdd vdd clkbufc sky130_fd_sc_hd__buf_1
cwclkc clkc 0 10f $ estimated wire load

* OTA AT THE LOCKED POINT
* A second vaf_ota, powered up, with the OSC-PTAT divider on INP, the real
* preset switch and the comparator gates on OUT, and INN driven from a
* bench-only DC servo.
VPDO pdo 0 0
BIBO vdd ibo I=2u*(temper+273.15)/310.15
xnbo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1 vref d1 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd2 d1 d2 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd3 d2 d3 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd4 d3 d4 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd5 d4 d5 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd6 d5 d6 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd7 d6 inp 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd8 inp d8 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd9 d8 d9 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd10 d9 d10 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd11 d10 d11 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd12 d11 dcut 0 sky130_fd_pr__res_high_po_0p35 l=130
xdcut dcut vdd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xota vdd 0 pdo ibo inp inn out vaf_ota
xpre out vdd vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwcmp out 0 20f $ estimated wire load, both comparator input gates
cwout out 0 13f $ estimated wire load

* OSC-CON OTA AT THE LOCKED POINT
* INP sits on a copy of the R_C chain, fed with the design current from a PMOS
* mirror, so the target node's own impedance is in the loop.
BIBOC vdd iboc I=2u*(temper+273.15)/310.15
xnboc iboc iboc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
BREFT preft 0 I=2u*(temper+273.15)/310.15
xmreft preft preft vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirt inpc preft vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrc1 inpc c1 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc2 c1 c2 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc3 c2 c3 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc4 c3 c4 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc5 c4 c5 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc6 c5 c6 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc7 c6 c7 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc8 c7 c8 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc9 c8 0 0 sky130_fd_pr__res_high_po_0p35 l=28
cwtgtc inpc 0 5f $ estimated wire load
xotac vdd 0 pdo iboc inpc innc outc vaf_ota
xprec outc vdd vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwcmpc outc 0 20f $ estimated wire load, both comparator input gates
cwoutc outc 0 13f $ estimated wire load

* DC SERVO
* The 1 GOhm and 1 F filter puts the servo's own crossing far below 1 Hz, so
* it is absent from the AC result.
* The tanh limits the correction to 0.3 V, so an OTA that cannot reach the
* locked V_C leaves OUT off target instead of forcing it.
* INN's base (Vbase) is moved onto the balance point found by a first
* operating point, so the servo's own error falls below 1 mV. With a fixed base
* at the ideal target, R_C at low and high R needed up to 0.15 V of correction
* and left OSC-CON's V_C up to 56 mV off lock.
Vlock vlock 0 1.0
Vbase base 0 0.5
Berr err 0 V=0.3*tanh(10*(v(out)-v(vlock)))
Rsv err corr 1G
Csv corr 0 1
Binn innb 0 V=v(base)+v(corr)
VAC inn innb DC 0 AC 1
Vlockc vlockc 0 1.0
Vbasec basec 0 0.5
Berrc errc 0 V=0.3*tanh(10*(v(outc)-v(vlockc)))
Rsvc errc corrc 1G
Csvc corrc 0 1
Binnc innbc 0 V=v(basec)+v(corrc)
VACC innc innbc DC 0 AC 1

* NEAR-LOCK START
* As in the trim bench, a first short run with each ramping capacitor held at
* its target gives both targets and the OTA mirror gates. The settling run then
* starts from V_C = 2 target - slope delay, with A in reset, B at its target and
* each OTA output stage at its balanced gate voltage.
.param vc_ptat=0.9 vc_con=0.9 ramp_ptat=0.5 ramp_con=0.5 n1_ptat=0.6 n1_con=0.6
.ic v(xosc.vc)={vc_ptat} v(xoscc.vc)={vc_con}
.ic v(xosc.xota.n1)={n1_ptat} v(xoscc.xota.n1)={n1_con}
.ic v(xosc.xcore.ca)=0 v(xosc.xcore.cb)={ramp_ptat}
.ic v(xoscc.xcore.ca)=0 v(xoscc.xcore.cb)={ramp_con}
.ic v(xosc.xcore.n1)={vdd} v(xosc.xcore.n2)=0
.ic v(xoscc.xcore.n1)={vdd} v(xoscc.xcore.n2)=0

.save v(clk) v(xosc.vc) v(out) v(inp) v(inn) v(clkc) v(xoscc.vc) v(outc) v(inpc) v(innc)
.save v(xosc.vtgt) v(irefc) v(xosc.xota.n0) v(xoscc.xota.n0) i(vsref) v(pdb)
.options trtol=1
.tran 1n 12u

.control
set num_threads=1

* START POINT
tran 0.1n 0.2n
let current = abs(i(vsref)[0])
let target_ptat = v(xosc.vtgt)[0]
let target_con = v(irefc)[0]
let vc_ptat = 2*target_ptat - current/1p*63n
let vc_con = 2*target_con - 0.8*current/1p*76n
alterparam vc_ptat = $&vc_ptat
alterparam vc_con = $&vc_con
alterparam ramp_ptat = $&target_ptat
alterparam ramp_con = $&target_con
alterparam n1_ptat = $&v(xosc.xota.n0)[0]
alterparam n1_con = $&v(xoscc.xota.n0)[0]
destroy
reset

* LOCKED V_C AND PERIOD
* The last three periods of each clock, which lie after 5.5 us for every
* period up to 1.6 us
run
meas tran tfirst when v(clk)=0.8 rise=1 td=5.5u
meas tran tlast when v(clk)=0.8 rise=4 td=5.5u
let period = (tlast - tfirst)/3
meas tran vc_lock avg v(xosc.vc) from=$&tfirst to=$&tlast
meas tran inp_dc avg v(inp) from=$&tfirst to=$&tlast
meas tran tfirstc when v(clkc)=0.8 rise=1 td=5.5u
meas tran tlastc when v(clkc)=0.8 rise=4 td=5.5u
let periodc = (tlastc - tfirstc)/3
meas tran vc_lockc avg v(xoscc.vc) from=$&tfirstc to=$&tlastc
meas tran inpc_dc avg v(inpc) from=$&tfirstc to=$&tlastc
set tperc = $&periodc
set vclockc = $&vc_lockc
set tper = $&period
set vclock = $&vc_lock

* DC POINT
* Both oscillators are powered down here, because their latches and ramps give
* the operating point no solution.
let supply = v(pdb)[0]
alter vpd dc = $&supply
alter vpdb dc = 0
alter vlock dc = $&vc_lock
alter vlockc dc = $&vc_lockc
alter vbase dc = $&inp_dc
alter vbasec dc = $&inpc_dc
op
let inn_dc = v(inn)
let innc_dc = v(innc)
alter vbase dc = $&inn_dc
alter vbasec dc = $&innc_dc
op
let vc_v = v(out)
let m_tail1 = abs(@m.xota.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
let m_tail2 = abs(@m.xota.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
let m_pairn = abs(@m.xota.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_pairp = abs(@m.xota.xmpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_load = abs(@m.xota.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let m_drv = abs(@m.xota.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let m_src = abs(@m.xota.xmpl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmpl.msky130_fd_pr__pfet_01v8[vdsat])
let sat1 = m_tail1
if m_tail2 < sat1
  let sat1 = m_tail2
end
if m_pairn < sat1
  let sat1 = m_pairn
end
if m_pairp < sat1
  let sat1 = m_pairp
end
if m_load < sat1
  let sat1 = m_load
end
let sat2 = m_drv
if m_src < sat2
  let sat2 = m_src
end
let sat1_mv = 1000*sat1
let sat2_mv = 1000*sat2
set vcv = $&vc_v
set sat1v = $&sat1_mv
set sat2v = $&sat2_mv
let vc_vc = v(outc)
let mc_tail1 = abs(@m.xotac.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
let mc_tail2 = abs(@m.xotac.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
let mc_pairn = abs(@m.xotac.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotac.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mc_pairp = abs(@m.xotac.xmpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotac.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mc_load = abs(@m.xotac.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let mc_drv = abs(@m.xotac.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotac.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let mc_src = abs(@m.xotac.xmpl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotac.xmpl.msky130_fd_pr__pfet_01v8[vdsat])
let satc1 = mc_tail1
if mc_tail2 < satc1
  let satc1 = mc_tail2
end
if mc_pairn < satc1
  let satc1 = mc_pairn
end
if mc_pairp < satc1
  let satc1 = mc_pairp
end
if mc_load < satc1
  let satc1 = mc_load
end
let satc2 = mc_drv
if mc_src < satc2
  let satc2 = mc_src
end
let satc1_mv = 1000*satc1
let satc2_mv = 1000*satc2
set vcvc = $&vc_vc
set satc1v = $&satc1_mv
set satc2v = $&satc2_mv

* LOOP GAIN
* A step in V_C moves the ramp average by half as much, one half period later.
ac dec 100 100 100meg
let h = v(out)/(v(inp) - v(inn))
let lmag = 0.5*abs(h)
let lph = 180*cph(h)/pi - 180*frequency*$tper
meas ac fcross when lmag=1 fall=1
meas ac phcross find lph at=$&fcross
let pm = 180 + phcross
let fcross_khz = fcross/1000
let period_us = $tper*1e6
let vcerr = abs($vcv - $vclock)
let hc = v(outc)/(v(inpc) - v(innc))
let lmagc = 0.5*abs(hc)
let lphc = 180*cph(hc)/pi - 180*frequency*$tperc
meas ac fcrossc when lmagc=1 fall=1
meas ac phcrossc find lphc at=$&fcrossc
let pmc = 180 + phcrossc
let fcrossc_khz = fcrossc/1000
let periodc_us = $tperc*1e6
let vcerrc = abs($vcvc - $vclockc)
let pmworst = pm
if pmc < pm
  let pmworst = pmc
end

* FIGURES
* Each loop gets a margin only at lock, and pm_deg only when both have one.
echo "vc_lock_v = $vclock"
echo "vc_v = $vcv"
echo "sat1_mv = $sat1v"
echo "sat2_mv = $sat2v"
echo "f_cross_khz = $&fcross_khz"
echo "period_us = $&period_us"
echo "vc_lock_con_v = $vclockc"
echo "vc_con_v = $vcvc"
echo "sat1_con_mv = $satc1v"
echo "sat2_con_mv = $satc2v"
echo "f_cross_con_khz = $&fcrossc_khz"
echo "period_con_us = $&periodc_us"
if vcerr le 0.02
  echo "pm_ptat_deg = $&pm"
end
if vcerrc le 0.02
  echo "pm_con_deg = $&pmc"
end
if vcerr le 0.02
  if vcerrc le 0.02
    echo "pm_deg = $&pmworst"
  end
end

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
