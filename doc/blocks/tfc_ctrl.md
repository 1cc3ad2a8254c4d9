# Conversion controller

tfc_ctrl wakes the analog macro for one reading and turns its two clocks into a code. On start it releases PD. It waits 128 OSC-CON periods for both oscillators to settle, then counts the rising and the falling edges of OSC-PTAT over a window of 4096 OSC-CON periods. The code is the sum of the two counts, 2·4096·f_ptat/f_con, and it is captured in the chip's clock domain, which then raises done and asserts PD again.

A stalled oscillator must never hold the macro awake. A timeout in the chip's domain ends the conversion with err, and so does a code below half the window count.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | chip clock, always on, 32.768 kHz to 50 MHz |
| rst_n | in | asynchronous reset, active low, asserts pd |
| start | in | starts a conversion while pd is high, ignored while busy |
| timeout_cycles[19:0] | in | static, 20 ms of the chip clock (655 at 32.768 kHz, 1,000,000 at 50 MHz) |
| clk_ptat | in | CLK_PTAT from the macro, both edges counted |
| clk_con | in | CLK_CON from the macro, rising edges counted |
| pd | out | power-down of the macro, high between conversions |
| done | out | high from the end of a conversion until the next start |
| err | out | set with done on a timeout or a code below 2048 |
| code[13:0] | out | OSC-PTAT edges in the window, zero after a timeout |

## Timing

| Quantity | Value |
|---|---|
| Wait after release | 128 OSC-CON periods (WAIT) |
| Window | 4096 OSC-CON periods (WINDOW) |
| Guard after the window | 4 OSC-CON periods |
| Smallest good code | 2048 |
| Conversion | (128 + 4096 + 4) OSC-CON periods plus the wake delay and two or three chip cycles |
| Timeout | timeout_cycles + 1 chip cycles after the start edge |

done, err and pd change together on one chip clock edge. A conversion succeeds when the synchronised finish flag is seen on edge K after the start edge, which needs timeout_cycles ≥ K − 1.

## Clock domains

- The chip domain (clk) holds the sequencer, the timeout counter, the captured code and the pd, done and err registers. rst_n resets it asynchronously.
- The OSC-CON domain (clk_con) holds the period counter, the window flag and the finish flag. pd resets it asynchronously.
- The OSC-PTAT domain has one edge counter on each edge of clk_ptat. Each takes the window flag through a two-stage synchroniser on its own edge, so both count the edges inside the window shifted by two of their own periods. pd resets both.

The chip domain takes the finish flag through a two-stage synchroniser that is cleared while pd is high, so a start right after done never sees the last conversion's flag. The guard periods let both edge counters see the window close before the chip domain reads their sum. The counters saturate at 8191 each.

## Testbench

bench/tfc_ctrl_bench.sv runs rtl/tfc_ctrl.sv unchanged (WAIT 128, WINDOW 4096) in Icarus on the clocks of the real-number model (model/tfc_model.sv). tools/logic_bench.py builds and runs it and is the command of the `logic` bench. Three model instances read the parameter files tests/cases/logic_nominal.txt, logic_duty_low.txt and logic_duty_high.txt, and the bench powers down all but the selected one. Fault cases gate or stop the model's clocks in the bench, always on a falling edge.

The bench counts the OSC-PTAT edges between the OSC-CON rising edges that open and close the window (edges 128 and 4224 after release) and times both clocks. Each case then checks:
- code against that edge count, within one edge for a tie,
- code against 2·(window length)/(OSC-PTAT period), within two,
- done, err and pd after the end,
- the chip cycle on which done rises.

A window one OSC-CON period short lowers the code by at least two edges, so it fails the first check (the planted fault `short_count_window` moves 14 of the 24 cases).

Every case runs at 32.768 kHz and at 50 MHz, with timeout_cycles at 20 ms of that clock.

| Case | What the bench does | Expected |
|---|---|---|
| back_to_back_cold, back_to_back_hot | two conversions, at 0 °C then 85 °C, the second started on the cycle after done | good code, err low |
| timeout_min | timeout_cycles set to the smallest value that the last conversion allows | good code, done on the last allowed cycle |
| timeout_below_min | timeout_cycles one below that | timeout, err, code 0 |
| start_while_busy | start pulsed again in the wait and in the window | one conversion, good code |
| reset_mid_window | rst_n asserted in the middle of the window, then a new conversion | outputs reset at once, then a good code |
| con_never_starts | CLK_CON gated off | timeout after timeout_cycles + 1 cycles, err |
| con_stops_mid_window | CLK_CON stopped after 2176 periods | timeout, err |
| ptat_never_starts | CLK_PTAT gated off | code 0, err |
| ptat_stops_early | CLK_PTAT stopped after 537 OSC-CON periods | low code, err |
| ptat_duty_low, ptat_duty_high | OSC-PTAT high for 30% and for 70% of its period | good code |

When OSC-PTAT stops inside the window, the last two edges of each polarity are still in the synchronisers, so the code is the edge count less four. The bench expects exactly that.

The timeout_min case relies on the model repeating its clock phase from one release to the next, which the model does, and the bench reports it if that ever changes.

### Reset test

The same run begins with the reset test. Both oscillator clocks are held low from time zero, rst_n is asserted for three chip cycles and released, and the bench counts the output bits (pd, done, err, code) that are x or z three cycles later as `unknown_outputs`. The test is not blind. tests/test_logic_bench.py runs it on copies of the RTL with err or code left out of the reset, and it counts 1 and 14 unknown bits.

### Results

`make logic` on commit f9e4388 passed all 24 cases with no unknown output in 20 CPU seconds, and doc/logic.rst holds the verdict and code of every case from that run. `signoff sim signoff/ikawaketherm.toml logic` on commit 444103a gave the same counts.

## Flow

tools/flow.py runs the stock OpenROAD flow scripts on sky130hd with flow/config.mk and flow/tfc_ctrl.sdc, in a work folder under build/, on two cores. Synthesis reads the RTL through read_slang with `-noabc`. Timing repair sees both Liberty corners (ss_100C_1v60 and ff_n40C_1v95) with a hold margin of 0.1 ns. After the flow, flow/final_checks.tcl reads the routed design and its extracted parasitics and reports the slack at both corners and the leakage.

| Constraint | Value |
|---|---|
| clk | 20 ns (50 MHz) |
| clk_ptat, clk_con | 500 ns (2 MHz), each about 25% above the fastest oscillator |
| Clock relation | asynchronous groups for clk, clk_ptat and clk_con |
| Derate | 0.95 early, 1.05 late |
| Clock uncertainty | 0.25 ns |
| rst_n, start, outputs | 4 ns outside the block against clk |
| timeout_cycles | false path, because the chip writes it before start |

The violations figure adds the detailed router's DRC count, the antenna check of the routed design and the flow's own KLayout DRC of the final GDS (platform deck sky130hd.lydrc).

These figures come from `make logic` on commit f9e4388 (doc/logic.rst). `signoff sim signoff/ikawaketherm.toml flow` on the RTL, configuration and SDC of commit 444103a gave the same slack, violations, leakage and cell count.

| Figure | Value |
|---|---|
| Setup slack, ss_100C_1v60 / ff_n40C_1v95 | 11.96 ns / 14.56 ns |
| Hold slack, ss_100C_1v60 / ff_n40C_1v95 | 0.835 ns / 0.094 ns |
| Detailed route DRC, antenna, KLayout DRC | 0, 0, 0 |
| Cells without fill, tap and decap | 612 (84 registers, 112 delay cells) |
| Core utilisation | 49% of 6,505 µm² |
| Leakage at ff_100C_1v95 | 7.82 µW |
| CPU and wall time on two cores | 223 s and 167 s |

The leakage is that of the routed controller, reported beside the macro's powered-down current and not added to it. The kit's Liberty has no corner between 25 °C and 100 °C. Read from the same routed design outside CI, the leakage is 3.4 nW at tt_025C_1v80, 0.93 µW at tt_100C_1v80 and 4.08 µW at ss_100C_1v60. At 100 °C the controller therefore leaks more than the analog macro's whole powered-down budget of 200 nA.
