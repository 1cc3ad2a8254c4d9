ikawaketherm startup: PTAT current after power-down release of tfc_analog, and of ptat_gen alone on a slow supply ramp
.include ../ip/tfc_analog.spice

* RELEASE SUPPLIES
* The release run powers tfc_analog and releases PD 2 us after the supply is
* up. The ramp run holds these sources at zero, so tfc_analog sits idle.
.param top=1 alone=0
VDD vdd 0 PWL(0 0 1n {vdd*top})
VDDL vddl 0 {vdd*top}
VREF vref_src 0 {vref*top}
RVREF vref_src vref 50 $ output impedance of the bench reference
Vpdctl pdctl 0 PWL(0 1 2u 1 2.001u 0)
BPDIN pd_in 0 V=v(vddl)*v(pdctl)
XPDDRV pd_in 0 0 vddl vddl pd sky130_fd_sc_hd__buf_2
XLDP clk_ptat 0 0 vddl vddl clk_ptat_buf sky130_fd_sc_hd__buf_1
XLDC clk_con 0 0 vddl vddl clk_con_buf sky130_fd_sc_hd__buf_1
XDUT vdd 0 vref pd clk_ptat clk_con tfc_analog

* RAMP SUPPLY
* ptat_gen alone, PD held low, supply from 0 to the corner value in 100 us
VDDA vdda 0 PWL(0 0 100u {vdd*alone})
VPDA pda 0 0

* LOADS OF THE ALONE COPY
* Each charge output sees a timing capacitor unit pair and a resistor that
* puts it at a ramp average, IREF_C sees R_C, and each bias output sees the
* oscillator's bias diode with the gate load of its comparators and OTA.
RCHP ichp 0 270k
CCHP ichp 0 1p
RCHC ichc 0 270k
CCHC ichc 0 1p
XRC1 irc rc1 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC2 rc1 rc2 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC3 rc2 rc3 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC4 rc3 rc4 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC5 rc4 rc5 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC6 rc5 rc6 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC7 rc6 rc7 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC8 rc7 rc8 0 sky130_fd_pr__res_high_po_0p35 l=28
XRC9 rc8 0 0 sky130_fd_pr__res_high_po_0p35 l=28
XNBP ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CNBP ibp 0 0.3p $ estimated gate load of the bias line
XNBC ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CNBC ibc 0 0.3p $ estimated gate load of the bias line
XALONE vdda 0 pda ichp ichc irc ibp ibc ptat_gen

* R0 REPLICA
* Same device and size as XR0 in ptat_gen, biased at about dVBE, so that the
* design current dVBE/R0 is known at this corner and temperature.
VR0 r0rep 0 0.056
XR0REP r0rep 0 0 sky130_fd_pr__res_high_po_0p35 l=28
BTK tkel 0 V=temper+273.15
RTK tkel 0 1meg

.save v(xdut.xptat.r0p) v(xdut.xptat.r0n) v(xdut.iref_c) v(xdut.xoscp.vtgt) v(xdut.xoscp.vc) v(xdut.xoscc.vc)
.save v(xalone.r0p) v(xalone.r0n) i(vr0) v(tkel)
* The release part keeps a 0.5 ns step. At 1 ns (with or without trtol=1) and at
* 0.7 ns, settle_fine_us moved by 0.3 to 0.5 us at tt or ff.
.tran 0.5n 22u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* POWER-DOWN RELEASE
run
let r0 = 0.056/abs(i(vr0)[length(time)-1])
set r0_ohm = "$&r0"
let i_design = 8.617333e-5*v(tkel)[length(time)-1]*ln(8)/r0
let iptat = (v(xdut.xptat.r0p)-v(xdut.xptat.r0n))/r0
let iref_c = v(xdut.iref_c)
let vtgt = v(xdut.xoscp.vtgt)
let vc_ptat = v(xdut.xoscp.vc)
let vc_con = v(xdut.xoscc.vc)
meas tran vc_ptat_preset find v(xdut.xoscp.vc) at=1.99u
meas tran vc_con_preset find v(xdut.xoscc.vc) at=1.99u
wrdata startup_release.txt iptat iref_c vtgt vc_ptat vc_con
echo "i_design = $&i_design" > startup_meta.txt
echo "t_release = 2e-6" >> startup_meta.txt
echo "t_stop = 22e-6" >> startup_meta.txt
echo "t_ramp_end = 100e-6" >> startup_meta.txt
echo "t_ramp_stop = 112e-6" >> startup_meta.txt
echo "vc_ptat_preset = $&vc_ptat_preset" >> startup_meta.txt
echo "vc_con_preset = $&vc_con_preset" >> startup_meta.txt
destroy

* SLOW SUPPLY RAMP
alterparam top=0
alterparam alone=1
reset
* The supply moves at most 0.4 mV per 20 ns step, and the ramp figures matched a
* 5 ns step at tt, ss and ff.
tran 20n 112u 0 20n
let iptat = (v(xalone.r0p)-v(xalone.r0n))/$r0_ohm
wrdata startup_ramp.txt iptat

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
