ikawaketherm startup: PTAT current after power-down release and after a slow supply ramp
.include ../ip/tfc_analog.spice

* SUPPLIES
* One run releases PD 5 us after the supply is up; the other ramps the supply
* over 100 us with PD low.
.param tramp=1n trel=5u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VDDL vddl 0 {vdd}
VREF vref_src 0 {vref}
RVREF vref_src vref 50 $ output impedance of the bench reference
Vpdctl pdctl 0 PWL(0 1 {trel} 1 {trel+1n} 0)
BPDIN pd_in 0 V=v(vddl)*v(pdctl)
XPDDRV pd_in 0 0 vddl vddl pd sky130_fd_sc_hd__buf_2
XLDP clk_ptat 0 0 vddl vddl clk_ptat_buf sky130_fd_sc_hd__buf_1
XLDC clk_con 0 0 vddl vddl clk_con_buf sky130_fd_sc_hd__buf_1
XDUT vdd 0 vref pd clk_ptat clk_con tfc_analog

* R0 REPLICA
* Same device and size as XR0 in ptat_gen, biased at about dVBE, so that the
* design current dVBE/R0 is known at this corner and temperature.
VR0 r0rep 0 0.056
XR0REP r0rep 0 0 sky130_fd_pr__res_high_po_0p35 l=28
BTK tkel 0 V=temper+273.15
RTK tkel 0 1meg

.save v(xdut.xptat.r0p) v(xdut.xptat.r0n) i(vr0) v(tkel)
.tran 0.5n 30u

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
wrdata startup_release.txt iptat
echo "i_design = $&i_design" > startup_meta.txt
echo "t_release = 5e-6" >> startup_meta.txt
echo "t_ramp_end = 100e-6" >> startup_meta.txt
destroy

* SLOW SUPPLY RAMP
alterparam tramp=100u
alterparam trel=1n
reset
tran 0.5n 120u
let iptat = (v(xdut.xptat.r0p)-v(xdut.xptat.r0n))/$r0_ohm
wrdata startup_ramp.txt iptat
.endc
.end
