ikawaketherm supply: clock ratio at 37 C over 1.62 to 1.98 V, and at 0 and 85 C for the slope
.include ../ip/tfc_analog.spice
.include top_fixture.inc

Vpdctl pdctl 0 PWL(0 1 100n 1 101n 0)

.save v(clk_ptat) v(clk_con)
.tran 0.5n 40u

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* SUPPLY SWEEP AT 37 C
option temp=37
alter vdd dc=1.62
alter vddl dc=1.62
run
wrdata supply_162.txt v(clk_ptat) v(clk_con)
destroy
alter vdd dc=1.8
alter vddl dc=1.8
run
wrdata supply_180.txt v(clk_ptat) v(clk_con)
destroy
alter vdd dc=1.98
alter vddl dc=1.98
run
wrdata supply_198.txt v(clk_ptat) v(clk_con)
destroy

* SLOPE AT 1.8 V
alter vdd dc=1.8
alter vddl dc=1.8
foreach t 0 85
  option temp=$t
  run
  wrdata supply_t{$t}.txt v(clk_ptat) v(clk_con)
  destroy
end

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
