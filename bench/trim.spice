ikawaketherm trim: clock ratio at 0, 20, 37, 60 and 85 C in one process, each started near lock
.include ../ip/tfc_analog.spice
.include top_fixture.inc

Vpdctl pdctl 0 0

* R0 REPLICA
VR0 r0rep 0 0.056
XR0REP r0rep 0 0 sky130_fd_pr__res_high_po_0p35 l=28

* NEAR-LOCK START
* A first short run, with the ramping capacitor held at its target so that the
* OTA input pair balances, gives the operating point of ptat_gen with its loads,
* both targets and the OTA mirror gates. The settling run then starts from
* V_C = 2 target - slope delay and each OTA output stage at its balanced gate
* voltage, with A in reset and B halfway up its ramp. Starting B from zero
* instead threw V_C 0.11 V off in the first period.
* The delays (63 ns for OSC-PTAT, 76 ns for OSC-CON) are effective values. They
* cover comparator, latch and reset, and the first period's own kick, which
* overshoots V_C by about 35 mV at tt and 4 mV at ss from the lock value.
* The PTAT gate lines get no .ic. Both runs solve ptat_gen in their own
* operating point, with its real loads and this corner's devices and mismatch,
* so the start follows any change to ptat_gen. At tt and ss that point is the
* running one, with dVBE within 0.002% of its settled value from the first period.
.param vc_ptat=0.9 vc_con=0.9 ramp_ptat=0.5 ramp_con=0.5 n1_ptat=0.6 n1_con=0.6
.ic v(xdut.xoscp.vc)={vc_ptat} v(xdut.xoscc.vc)={vc_con}
.ic v(xdut.xoscp.xota.n1)={n1_ptat} v(xdut.xoscc.xota.n1)={n1_con}
.ic v(xdut.xoscp.xcore.ca)=0 v(xdut.xoscp.xcore.cb)={ramp_ptat}
.ic v(xdut.xoscc.xcore.ca)=0 v(xdut.xoscc.xcore.cb)={ramp_con}
.ic v(xdut.xoscp.xcore.n1)={vdd} v(xdut.xoscp.xcore.n2)=0
.ic v(xdut.xoscc.xcore.n1)={vdd} v(xdut.xoscc.xcore.n2)=0

.save v(clk_ptat) v(clk_con) v(xdut.xoscp.vc) v(xdut.xoscc.vc) v(xdut.xptat.r0p) v(xdut.xptat.r0n)
.save v(xdut.iref_c) v(xdut.xoscp.vtgt) v(xdut.xoscp.xota.n0) v(xdut.xoscc.xota.n0) i(vr0)
* A 1 ns maximum step with trtol=1 keeps the averaged ratio within 0.003% of a
* 0.1 ns reference with no false edge, and the sampled V_C quiet enough to judge
* settling. At 2 ns V_C jittered by 0.1 mV from period to period.
.options trtol=1
.tran 1n 30u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach t 0 20 37 60 85
  option temp=$t

  * OPERATING POINT
  tran 0.1n 0.2n
  let r0 = 0.056/abs(i(vr0)[0])
  let current = (v(xdut.xptat.r0p)[0] - v(xdut.xptat.r0n)[0])/r0
  let target_ptat = v(xdut.xoscp.vtgt)[0]
  let target_con = v(xdut.iref_c)[0]
  let vc_ptat = 2*target_ptat - current/1p*63n
  let vc_con = 2*target_con - 0.8*current/1p*76n
  alterparam vc_ptat = $&vc_ptat
  alterparam vc_con = $&vc_con
  alterparam ramp_ptat = $&target_ptat
  alterparam ramp_con = $&target_con
  alterparam n1_ptat = $&v(xdut.xoscp.xota.n0)[0]
  alterparam n1_con = $&v(xdut.xoscc.xota.n0)[0]
  destroy
  reset
  option temp=$t

  * SETTLING RUN
  run
  let dvbe = v(xdut.xptat.r0p) - v(xdut.xptat.r0n)
  wrdata trim_{$t}.txt v(clk_ptat) v(clk_con) v(xdut.xoscp.vc) v(xdut.xoscc.vc) dvbe
  destroy
  reset
  alterparam ramp_ptat = 0.5
  alterparam ramp_con = 0.5
end

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
