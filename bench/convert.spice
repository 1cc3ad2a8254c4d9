ikawaketherm convert bench: tfc_analog with tfc_ctrl in d_cosim, wait 16, window 64
.include ../ip/tfc_analog.spice

* SUPPLIES AND REFERENCE
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vvref vref_source 0 {vref}
Rvref vref_source VREF 100
Vdigital vdd_digital 0 {vdd}

* MACRO
xdut VDD VSS VREF PD CLK_PTAT CLK_CON tfc_analog

* NEXT STAGES
xpd_driver pd_n_control 0 0 vdd_digital vdd_digital PD sky130_fd_sc_hd__inv_2
xptat_load CLK_PTAT 0 0 vdd_digital vdd_digital clk_ptat_cell sky130_fd_sc_hd__buf_1
xcon_load CLK_CON 0 0 vdd_digital vdd_digital clk_con_cell sky130_fd_sc_hd__buf_1
Cpd_wire PD 0 10f                $ estimated wire load
Cptat_wire CLK_PTAT 0 10f        $ estimated wire load
Ccon_wire CLK_CON 0 10f          $ estimated wire load
Cptat_cell_wire clk_ptat_cell 0 5f  $ estimated wire load
Ccon_cell_wire clk_con_cell 0 5f    $ estimated wire load

* CHIP CLOCK, RESET AND START
Vclk chip_clock 0 PULSE(0 {vdd} 100n 2n 2n 123n 250n)
Vrst_n reset_n 0 PWL(0 0 400n 0 402n {vdd})
Vstart start 0 PWL(0 0 900n 0 902n {vdd} 1400n {vdd} 1402n 0)

* CONTROLLER
aindigital [chip_clock reset_n start clk_ptat_cell clk_con_cell]
+ [clock_d reset_n_d start_d clk_ptat_d clk_con_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

ahigh one level_high
alow zero level_low
.model level_high d_pullup
.model level_low d_pulldown

* timeout_cycles = 80000, 20 ms of the 4 MHz chip clock (bits 16, 13, 12, 11, 7)
acontrol [clock_d reset_n_d start_d clk_ptat_d clk_con_d
+ zero zero zero one zero zero one one one zero zero zero one zero zero zero zero zero zero zero]
+ [pd_n_d done_d err_d window_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/tfc_ctrl_cosim.vvp"]

aoutanalog [pd_n_d done_d err_d window_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [pd_n_control done err window code13 code12 code11 code10 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.control
set num_threads=1
save time v(pd) v(clk_ptat) v(clk_con) v(window) v(done) v(err) v(vdd) v(vref_source) i(vvdd) i(vvref)
+ v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* 1 ns and trtol=1, the step of the other oscillator benches
option trtol=1

* RUN TO DONE
* The run stops 0.5 us after done rises, once PD is back up and the code is
* held. 1.2 V lies above the bridges' undefined level (VDD/2 up to 0.99 V) and
* below the lowest supply. The 170 us limit stays as a guard, and a conversion
* that never finishes fails in the post script.
stop when v(done) > 1.2
tran 1n 170u
let finish = time[length(time) - 1] + 0.5u
delete all
stop when time > $&finish
resume
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata convert.txt v(pd) v(clk_ptat) v(clk_con) v(window) v(done) v(err) v(vdd) v(vref_source)
+ i(vvdd) i(vvref) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc
.end
