ikawaketherm trim: clock ratio at 0, 20, 37, 60 and 85 C in one process
.include ../ip/tfc_analog.spice
.include top_fixture.inc

* PD released at 100 ns, from a settled power-down state
Vpdctl pdctl 0 PWL(0 1 100n 1 101n 0)

.save v(clk_ptat) v(clk_con)
.tran 0.5n 40u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach t 0 20 37 60 85
  option temp=$t
  run
  wrdata trim_{$t}.txt v(clk_ptat) v(clk_con)
  destroy
end
.endc
.end
