# Real-number model

model/tfc_model.sv replaces tfc_analog with two real-valued clocks, so that rtl/tfc_ctrl.sv can run whole conversions (WAIT 128, WINDOW 4096) in Icarus in seconds. Every parameter comes from the block benches of the same model bench run at the same corner, and the model holds no figure of its own. It reads a plain text file of `name = value` lines at time 0 (`#` starts a comment). A missing file, a missing key, a key given twice or a value that is not a number stops the simulation with `$fatal`.

| Port | Direction | Meaning |
|---|---|---|
| pd | input | held high, both clocks stay low |
| temp_c | input, real | die temperature in °C, read at every period |
| clk_ptat | output | OSC-PTAT clock |
| clk_con | output | OSC-CON clock |

The parameter file is named by the string parameter PARAMS (default `model_params.txt`, relative to the run folder). Icarus 13 accepts only a literal string for a `parameter string` of an instance, so a bench that passes on a parameter of its own fails to elaborate. The model benches leave PARAMS at its default and run in a folder that holds the file.

## Equations

With T in kelvin and T_ref = 310.15 K (reference_c = 37):

- unit current: I(T) = I_ref · T/T_ref · (1 + a·(T − T_ref) + b·(T − T_ref)²)
- mirror copies: k(T) = k_ref + k1·(T − T_ref) + k2·(T − T_ref)², for ICHG_P, ICHG_C and IREF_C
- OSC-PTAT: period = Q/I + t0 + s·I, with I = ICHG_P in µA and the period in µs
- OSC-CON: period = (IREF_C/ICHG_C) · (Q/I + t0 + s·I), with I = ICHG_C

The first line is the ΔVBE/R0 law with the loop's measured excess (mainly the temperature coefficient of res_high_po). Each law is fitted exactly through the three block temperatures (0, 37 and 85 °C), so between them it is a smooth interpolation. The period laws carry the residual comparator and latch delay that VAF leaves. Their three terms are an interpolation over a narrow current range (about ±13%), so Q, t0 and s are not separately physical. At ss, for example, OSC-CON's Q comes out slightly negative. OSC-CON's period is fitted after scaling by the fed ICHG/IREF, so that the model applies ptat_gen's own copy ratio in place of the bench mirror's.

After pd falls, both clocks wait wake_us and then run from a low phase, high for duty · period of each cycle.

| Key | Unit | Source |
|---|---|---|
| reference_c | °C | reference temperature of the fits (37) |
| ptat_current_ua, ptat_excess_linear_per_k, ptat_excess_square_per_k2 | µA, 1/K, 1/K² | ΔVBE across XR0 over R0 of a replica unit, ptat_gen with its loads, operating point at 0, 37, 85 °C |
| copy_ichg_p, copy_ichg_c, copy_iref_c and their _linear_per_k, _square_per_k2 | 1, 1/K, 1/K² | each output current over the unit current, same operating points |
| osc_ptat_charge_pc, osc_ptat_time_us, osc_ptat_slope_us_per_ua | pC, µs, µs/µA | osc_ptat fed from a bench mirror at ptat_gen's ICHG_P, settled period |
| osc_con_charge_pc, osc_con_time_us, osc_con_slope_us_per_ua | pC, µs, µs/µA | osc_con with R_C fed at ptat_gen's ICHG_C and IREF_C, settled period |
| osc_ptat_duty, osc_con_duty | 1 | high-time share, mean of the three points |
| wake_us | µs | ptat_gen release at 37 °C until the unit current stays within 1% of its final value |

tests/cases/model_params_example.txt holds round design values as a test input.

## Model bench

tools/model_bench.py is the `model` command bench. It writes three decks around $SIGNOFF_HEADER and $SIGNOFF_NETLIST (osc_core extracted) and runs the model in between.

- Block deck, one ngspice process, so one mismatch sample: ptat_gen with its loads (charge outputs at 0.5 V through 1 kΩ, IREF_C into nine R0 units, bias outputs into XNB diodes) and, on their own supplies, osc_ptat and osc_con, each fed through cascoded 1:1 PMOS bench mirrors built from ptat_gen's mirror units. At each temperature an operating point gives ptat_gen's currents, the bench mirrors are set to them, and one transient of both oscillators starts near lock (V_C from 2·target − slope·delay plus the offset that the last point needed). ptat_gen is held in power-down during the oscillator transients. The points run in the order 37, 0, 85 °C, the first for 6 periods of the slower clock and the others for 5. A last run releases ptat_gen with both oscillators held off.
- The period of each clock is the limit of its rise-to-rise periods, fitted as a geometric approach to lock. A run whose last periods are more than 0.2% from that limit, or that does not approach it geometrically, gets one more pass from the measured offsets. Fed currents are time-weighted means over the last two periods.
- Model: bench/model_convert.sv runs a full conversion at every 1 °C from 0 to 85 °C with a 32.768 kHz chip clock and a 20 ms timeout. The bench writes code_curve.csv into its folder and prints code_step_c (the worst °C per LSB between neighbouring temperatures) and conversion_ms (the longest start to done). It also prints the two-point trimmed error of the codes at 0, 20, 37, 60 and 85 °C.
- Transistor run: bench/trim.spice at 37 °C alone (same fixture and near_lock_point.inc), started from the offsets that the block deck learned, with 5 settling periods instead of 14. The ratio is the ratio of both clocks' settled periods. At tt this read 1.267878, against 1.267822 from the trim deck's settled-ratio code on a 14-period run started from the same point, a difference of 0.004%. agreement_pct = 100·|model ratio − transistor ratio|/transistor ratio, with the model ratio taken as code(37 °C)/8192.

MODEL_SKIP_TRANSISTOR=1 leaves the transistor run out. `make model` uses it for the mismatch samples and says so in its record.

## Results

From `signoff sim signoff/ikawaketherm.toml model --corner C --samples 0 -j 1` in `make model` on commit f56e7e5, osc_core extracted, the other blocks from their schematics. doc/model.rst holds the parameters of each corner and the mismatch samples.

| Corner | agreement_pct | code_step_c | conversion_ms | Model ratio, 37 °C | Transistor ratio, 37 °C |
|---|---|---|---|---|---|
| tt | 0.149 | 0.0323 | 5.23 | 1.265991 | 1.267878 |
| ss | 0.131 | 0.0313 | 6.52 | 1.267334 | 1.268991 |
| ff | 0.171 | 0.0313 | 4.07 | 1.264038 | 1.266207 |

The model reads 0.13 to 0.17% low at every corner. The raw block periods at tt give a ratio of 1.26735, only 0.04% below the transistor run, and the gap opens when the model applies ptat_gen's copies measured at a fixed 0.5 V in place of the bench mirror's currents. The cause has not been traced further. Note that 0.15% of ratio is about 0.37 °C, so the model's trimmed error is a distribution for comparison, not a substitute for the trim bench.

## Mismatch

`make model` ran the block benches and the model, with the transistor run skipped, over the 8 samples of CI and 30 more (`--samples 30 --seed 2`) at tt. The two-point trim of the model's codes at 0 and 85 °C left a worst error over 20, 37 and 60 °C of 0.563 °C (mean 0.348 °C, sigma 0.168 °C) over the 8 samples and 0.515 °C (mean 0.211 °C, sigma 0.140 °C) over the 30. The trim bench on transistors read worst 0.815 °C, mean 0.632 °C and sigma 0.107 °C over its own 30 samples (doc/mismatch.rst). The block deck holds other instances than the trim deck, so its mismatch draws for a seed are not the trim deck's, and only the distributions can be compared. The model's distribution sits lower. Its errors at 20 and 60 °C come from interpolation between the block points, which misses part of the curvature that the trim bench measures.

## Cost

CPU of one corner, children of the bench script, from the same runs:

| Corner | Block deck (s) | Model (s) | Transistor run (s) | Total cpu_s |
|---|---|---|---|---|
| tt | 141.0 | 6.2 | 63.4 | 210.6 |
| ss | 125.2 | 6.2 | 75.6 | 207.1 |
| ff | 129.7 | 6.1 | 54.3 | 190.2 |

That is 10.1 core-minutes for the three corners, above the 3 core-minutes a corner aimed at. Most of it is transient time of the two extracted oscillator cores at about 5 CPU-s a simulated µs. A second pass of the block deck, when a start misses lock, adds about 120 s to that corner.

## Planted fault

tests/faults/r0_double_length.patch draws R0 at l=56. The unit current and its copies halve, and OSC-CON's target falls to 0.23 V at 0 °C at every corner. OSC-CON then stalls in the block bench at 0 °C (one rising edge). A clock that runs no whole period at a block temperature leaves the conversions there with no code, so the bench prints stopped_oscillators = 1 and code_step_c = 85 (one code over the whole range), skips the model and the transistor run, and agreement and conversion time get no value. A clock that runs but is garbled still makes the bench exit with an error. `signoff sim signoff/ikawaketherm.toml model --corner tt --samples 0 -j 1` on a copy of the tree with the patch applied gave code_step_c = 85 in 163 CPU-s. An earlier version of the bench exited with an error here, which the whole run's fault check (CI of commit 28e0bb9) did not count as caught, because code_step then had no value to go from pass to fail.