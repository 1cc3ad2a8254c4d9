ikawaketherm ota: VAF integrator loop gain at the locked V_C
.include ../ip/osc_ptat.spice

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VREF vref_src 0 {vref}
RVREF vref_src vref 50 $ output impedance of the bench reference

* POWER-DOWN DRIVE
VPD pd_src 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
RPD pd_src pd 200
VPDB pdb_src 0 PWL(0 0 1u 0 1.002u {vdd})
RPDB pdb_src pdb 200

* LOCKED OSCILLATOR
* Bench stand-ins for ptat_gen at the design current of the corner. ICHG comes
* from a PMOS mirror so that its node cannot rise above VDD.
BREF pref 0 I=2u*(temper+273.15)/310.15*(1-v(pd)/{vdd})
xmref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmchg ichg pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
BIB vdd ib I=2u*(temper+273.15)/310.15*(1-v(pd)/{vdd})
xosc vdd 0 pd pdb vref ib ichg clk osc_ptat
xclkld clk 0 0 vdd vdd clkbuf sky130_fd_sc_hd__buf_1
cwclk clk 0 10f $ estimated wire load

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

* DC SERVO
* The 1 GOhm and 1 F filter puts the servo's own crossing far below 1 Hz, so
* it is absent from the AC result.
* The tanh limits the correction to 0.3 V, so an OTA that cannot reach the
* locked V_C leaves OUT off target instead of forcing it.
Vlock vlock 0 1.0
Berr err 0 V=0.3*tanh(10*(v(out)-v(vlock)))
Rsv err corr 1G
Csv corr 0 1
Binn innb 0 V={5*vref/12}+v(corr)
VAC inn innb DC 0 AC 1

.save v(clk) v(xosc.vc) v(out) v(inp) v(inn)

.control
set num_threads=1
option method=gear

* LOCKED V_C AND PERIOD
* The step is held at 0.5 ns because at 2 ns the osc_core latch was seen to
* settle at an intermediate level at a swap and stop the oscillator.
tran 0.5n 22u
meas tran tfirst when v(clk)=0.8 rise=1 td=15u
meas tran tlast when v(clk)=0.8 rise=5 td=15u
let period = (tlast - tfirst)/4
meas tran vc_lock avg v(xosc.vc) from=$&tfirst to=$&tlast
set tper = $&period
set vclock = $&vc_lock

* DC POINT
alter vlock dc = $&vc_lock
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

* FIGURES
echo "vc_lock_v = $vclock"
echo "vc_v = $vcv"
echo "sat1_mv = $sat1v"
echo "sat2_mv = $sat2v"
echo "f_cross_khz = $&fcross_khz"
echo "period_us = $&period_us"
if vcerr le 0.02
  echo "pm_deg = $&pm"
end

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
