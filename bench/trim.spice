ikawaketherm trim: clock ratio at 0, 20, 37, 60 and 85 C in one process, each started near lock
.include ../ip/tfc_analog.spice
.include top_fixture.inc

Vpdctl pdctl 0 0

* R0 REPLICA
VR0 r0rep 0 0.056
XR0REP r0rep 0 0 sky130_fd_pr__res_high_po_0p35 l=28

* NEAR-LOCK START
* A short run gives the operating point of ptat_gen with its loads, both
* targets and the OTA mirror gates. It holds the active ramping capacitor (A)
* at the target, so that the OTA input pair balances. The target comes from a
* first run at the first point, and from the point before, scaled in absolute
* temperature for IREF_C, at the others. A ramp held at 0.5 V left OSC-CON's
* pair 0.11 V off at 0 C, and one held at the last point's IREF_C (30 mV off)
* changed the next start by 8 mV and missed lock at ss.
* Each transient starts from V_C = 2 target - slope delay + offset, with each
* OTA output stage at its balanced gate voltage, B in reset and A 30 mV below
* V_C. A trips at once and B's full ramp gives the first rising edge, so V_C
* falls off geometrically from the first sample. With B halfway up its ramp
* instead, the half ramp before the first edge kicked that sample 0.3 to 1.1 mV
* off the decay, which alone failed the first drift window at ff.
* The delays (63 ns for OSC-PTAT, 76 ns for OSC-CON) are effective values for
* comparator, latch and reset. The PTAT gate lines get no .ic. Every run
* solves ptat_gen in its own operating point, so the start follows any change
* to ptat_gen.
.param vc_ptat=0.9 vc_con=0.9 ramp_ptat=0.5 ramp_con=0.5 n1_ptat=0.6 n1_con=0.6
.ic v(xdut.xoscp.vc)={vc_ptat} v(xdut.xoscc.vc)={vc_con}
.ic v(xdut.xoscp.xota.n1)={n1_ptat} v(xdut.xoscc.xota.n1)={n1_con}
.ic v(xdut.xoscp.xcore.ca)={ramp_ptat} v(xdut.xoscp.xcore.cb)=0
.ic v(xdut.xoscc.xcore.ca)={ramp_con} v(xdut.xoscc.xcore.cb)=0
.ic v(xdut.xoscp.xcore.n1)=0 v(xdut.xoscp.xcore.n2)={vdd}
.ic v(xdut.xoscc.xcore.n1)=0 v(xdut.xoscc.xcore.n2)={vdd}

.save v(clk_ptat) v(clk_con) v(xdut.xoscp.vc) v(xdut.xoscc.vc) v(xdut.xptat.r0p) v(xdut.xptat.r0n)
.save v(xdut.iref_c) v(xdut.xoscp.vtgt) v(xdut.xoscp.xota.n0) v(xdut.xoscc.xota.n0) i(vr0)
* A 1 ns maximum step with trtol=1 keeps the averaged ratio within 0.003% of a
* 0.1 ns reference with no false edge, and the sampled V_C quiet enough to judge
* settling. At 2 ns V_C jittered by 0.1 mV from period to period.
.options trtol=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* RUN LENGTHS
* In OSC-CON periods, as the last probe measured them, or from the operating
* point for the first probe. The first rising edge comes half a period in, so
* a probe reaches the third rising edge of both clocks by 2.6 periods.
set probe_periods = 2.8
set settle_periods = 14
* A slow part of 0.1 to 0.2 mV in V_C, left by the other slow states, can
* fail the first drift windows whatever the start. The settled span then starts
* up to 7 us in (ff, 20 C) and 8.4 us, 5.6 OSC-CON periods, in at ss, 37 C,
* where a 10-period run kept only 4.5 settled periods. 14 periods leave room
* for two more failed windows, and every settling run lasts at least 14 us.
set settle_min = 14u

* PROBES AND RESTART
* V_C sampled at its own clock's rising edges falls off geometrically towards
* lock, by 0.52 to 0.6 a period, and a move of the start moves the samples by
* a gain of 0.75 to 0.87 times as much. The first probe starts from the offset
* carried from the last point, and the geometric limit of its three samples
* gives the lock value. The second probe starts where that value puts the
* first sample. The two first samples give the gain, and the second probe's
* own limit the final start. The second probe is left out when the first
* moves the start by less than 3 mV, because a gain known within 3% then
* costs under 0.1 mV.
* Decay and gain are taken only from moves above 2 mV, because below that the
* other slow states bend the samples. A 0.7 mV move gave a decay of 0.71 where
* the settled run showed 0.54.
* The offset that a point needed is carried to the next temperature,
* extrapolated linearly once two points are known.
set offset_ptat = 0
set offset_con = 0
set slope_ptat = 0
set slope_con = 0
set gain_ptat = 0.9
set gain_con = 0.9
set ratio_ptat = 0.55
set ratio_con = 0.55
set last_t = -100
set start_file = trim_start.txt
echo "start offsets in V" > $start_file

foreach t 0 20 37 60 85

  set key = $t
  set wave = trim_$t
.include near_lock_point.inc
  destroy
end

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
