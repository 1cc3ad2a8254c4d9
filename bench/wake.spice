ikawaketherm wake: power-down release to a settled clock ratio
.include ../ip/tfc_analog.spice
.include top_fixture.inc

Vpdctl pdctl 0 PWL(0 1 1u 1 1.001u 0)

.save v(pd) v(clk_ptat) v(clk_con)
* A 1 ns maximum step with trtol=1 keeps the averaged ratio within 0.003% of a
* 0.1 ns reference with no false edge, and the sampled V_C quiet enough to judge
* settling. At 2 ns V_C jittered by 0.1 mV from period to period.
.options trtol=1
* The spreads are taken over the last 18 us, at least 10 OSC-CON periods at
* ss. The slowest wake (20.6 us at ss, from release at 1 us) ends 8 us before
* that span, clear of its tail.
.tran 1n 48u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata wake.txt v(pd) v(clk_ptat) v(clk_con)

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
