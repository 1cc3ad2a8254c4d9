# ikawaketherm

ikawaketherm is a temperature-to-frequency converter hard macro on SKY130 for a wearable body-temperature patch. A PTAT current from a ΔVBE loop charges the timing capacitors of two relaxation oscillators with voltage averaging feedback (VAF). OSC-PTAT ramps against a fraction of the bench reference, so its frequency follows the PTAT current. OSC-CON ramps against the same current in a resistor, so its frequency does not follow temperature. A SystemVerilog controller counts both edges of OSC-PTAT over a fixed number of OSC-CON periods, and the code is 2·N·f_ptat/f_con. The chip wakes the macro for each reading and holds it powered down in between.

```
            VREF (1.2 V bench reference)
              |
        +-----------+   vtgt   +----------------------------+
        | divider   |--------->| osc_ptat                   |--CLK_PTAT--+
        +-----------+          |  vaf_ota + osc_core        |            |
 +----------+  ICHG_P (I) ---->|                            |      +-----------+
 | ptat_gen |                  +----------------------------+      | tfc_ctrl  |--> code[13:0], done, err
 |  1:8 PNP |  ICHG_C (0.8 I)  +----------------------------+      |           |<-- start, clk, rst_n,
 |  R0      |  IREF_C (I) ---->| osc_con                    |--CLK_CON-->|     |    timeout_cycles[19:0]
 +----------+                  |  R_C = 9 R0, vaf_ota,      |      +-----------+
      ^  IB_P, IB_C (biases)   |  osc_core                  |            |
      |                        +----------------------------+            |
      +------------------------------------------- PD <------------------+
```

## Results

### Present design

<!-- results: begin -->
<!-- results: end -->

### Schematic figures of the first cut

These are the figures of the last whole run before osc_core got its layout key: `.ci/run` on a clean clone of commit 45bbe1a, with every block simulated from its schematic and osc_core still carrying estimated wire loads. They are the first-cut circuits, before the second pass changed the start-up of ptat_gen, the OTA's load mirror, the benches' time step and the trim and supply starting points, so they are kept as a record and are not the figures of the present design. That run ended SIGNOFF FAIL because its signoff/pending did not yet list trim_error and ratio_apart at ss.

Verdict of that run: FAIL

| Check | Row | Figure as printed by the run | Verdict |
|---|---|---|---|
| spec | function_typ | 0.1114936 LSB (at most 1) at tt | met |
| spec | function | 0.3360952 LSB (at most 1) at ss; 3 values from 0.11149 to 0.3361 | met |
| spec | osc_frequency | 1.029973 MHz (at least 0.9, at most 1.1) at tt | met |
| spec | trim_error | 1 of 3 runs gave no value: at ss, the post of bench trim exited with 1: measurement failed: trim_0.txt: not locked, period ratios spread 0.274% over the last 20 us; see build/signoff/ikawaketherm/spec/trim/ss/post.log | not measured |
| spec | trim_error_mismatch | 0.4240275 C (at most 1.5) at tt sample 6; 8 values from 0.32547 to 0.42403 | met |
| spec | supply_shift | 0.2860877 C (at most 0.5) at tt | met |
| spec | wake | 20.44418 us (at most 50) at ss; 3 values from 15.834 to 20.444 | met |
| spec | active_power | 40.92967 uW (at most 110) at tt | met |
| spec | pd_current | 99.97 nA (at most 200) at ff temp=85; 3 values from 3.408 to 99.97 | met |
| spec | ptat_headroom | 60 mV (at least 50) at ss; 3 values from 60 to 560 | met |
| spec | ota_stability | 64.6891 deg (at least 45) at ss; 3 values from 64.689 to 67.354 | met |
| spec | ptat_startup | 8.895776 us (at most 10) at ss; 3 values from 8.2005 to 8.8958 | met |
| spec | model_agreement | there is no [[bench]] named model yet | open, in signoff/pending |
| spec | code_step | there is no [[bench]] named model yet | open, in signoff/pending |
| spec | conversion_time | there is no [[bench]] named model yet | open, in signoff/pending |
| spec | logic_bench | there is no [[bench]] named logic yet | open, in signoff/pending |
| spec | logic_reset | there is no [[bench]] named logic yet | open, in signoff/pending |
| spec | flow_setup | there is no [[bench]] named flow yet | open, in signoff/pending |
| spec | flow_hold | there is no [[bench]] named flow yet | open, in signoff/pending |
| spec | flow_violations | there is no [[bench]] named flow yet | open, in signoff/pending |
| spec | comparator_delay | 28.6252 ns (at most 40) at ss; 3 values from 20.907 to 28.625 | met |
| spec | ratio_apart | 1 of 3 runs gave no value: at ss, the post of bench trim exited with 1: measurement failed: trim_0.txt: not locked, period ratios spread 0.274% over the last 20 us; see build/signoff/ikawaketherm/spec/trim/ss/post.log | not measured |
| spec | ptat_supply | 0.076183 % (at most 0.1) at tt temp=37 | met |
| faults | ota_off_lock | caught by spec:ota_stability: 3 of 3 runs gave no value: at tt, no line 'pm_deg = number' was printed (only: tfirst, tlast, vc_lock, fcross, phcross, vc_lock_v, vc_v, sat1_mv and 3 more); see /work/ci1/build/signoff/ikawaketherm/faults/ota_off_lock/run/spec/ota/tt/run.log | caught |
| faults | dead_startup | caught by spec:ptat_startup: 25 us (at most 10) at tt; 3 values from 25 to 25, 3 outside | caught |

Each bench's figures at each corner of the same run (mismatch samples left out; the rows above give their range):

| Bench | Run | Figures as printed |
|---|---|---|
| comparator | ff | delay_cm550_ns = 20.9073, delay_cm700_ns = 18.2621, delay_cm850_ns = 17.656, delay_cm1000_ns = 17.2576, delay_cm1150_ns = 16.8654, delay_ns = 20.9073 |
| comparator | ss | delay_cm550_ns = 28.6252, delay_cm700_ns = 19.6492, delay_cm850_ns = 17.67, delay_cm1000_ns = 17.4688, delay_cm1150_ns = 23.4894, delay_ns = 28.6252 |
| comparator | tt | delay_cm550_ns = 23.6781, delay_cm700_ns = 18.4639, delay_cm850_ns = 17.4601, delay_cm1000_ns = 17.0586, delay_cm1150_ns = 16.662, delay_ns = 23.6781 |
| convert | ff | code = 187, done = 1, err = 0, ratio = 1.463263, window_us = 60.603275, code_error_lsb = 0.29765983, power_uw = 60.030404 |
| convert | ss | code = 142, done = 1, err = 0, ratio = 1.1120007, window_us = 98.405061, code_error_lsb = 0.33609517, power_uw = 30.175675 |
| convert | tt | code = 157, done = 1, err = 0, ratio = 1.2274335, window_us = 78.438437, code_error_lsb = 0.11149365, power_uw = 40.929669 |
| headroom | ff | i_ua = 2.4816, i_design_ua = 2.44361, margin_mv = 560, ishift_pct = 0.0553106 |
| headroom | ss | i_ua = 1.5793, i_design_ua = 1.56157, margin_mv = 60, ishift_pct = 0.12217 |
| headroom | tt | i_ua = 1.88985, i_design_ua = 1.86611, margin_mv = 310, ishift_pct = 0.0826381 |
| headroom | tt_temp_37 | i_ua = 1.9435, i_design_ua = 1.91857, margin_mv = 332, ishift_pct = 0.076183 |
| ota | ff | vc_lock_v = 0.817427, vc_v = 0.81745, sat1_mv = 181.439, sat2_mv = 675.644, f_cross_khz = 90.0317, period_us = 0.706413, pm_deg = 67.3538 |
| ota | ss | vc_lock_v = 0.850919, vc_v = 0.85094, sat1_mv = 98.9744, sat2_mv = 628.052, f_cross_khz = 68.6213, period_us = 1.26408, pm_deg = 64.6891 |
| ota | tt | vc_lock_v = 0.826233, vc_v = 0.82625, sat1_mv = 337.935, sat2_mv = 711.443, f_cross_khz = 78.9373, period_us = 0.988637, pm_deg = 65.2783 |
| pdcurrent | ff_temp_85 | idd_na = 99.97, iref_na = 0.2512, inner_nodes = 191, undefined_nodes = 0 |
| pdcurrent | ss_temp_85 | idd_na = 3.408, iref_na = 0.04245, inner_nodes = 191, undefined_nodes = 0 |
| pdcurrent | tt_temp_85 | idd_na = 14.76, iref_na = 0.08989, inner_nodes = 191, undefined_nodes = 0 |
| startup | ff | settle_release_us = 8.2004755, settle_ramp_us = 0, settle_us = 8.2004755 |
| startup | ss | settle_release_us = 8.8957758, settle_ramp_us = 0, settle_us = 8.8957758 |
| startup | tt | settle_release_us = 8.3678669, settle_ramp_us = 0, settle_us = 8.3678669 |
| supply | tt | ratio_162 = 1.2658982, ratio_180 = 1.2665361, ratio_198 = 1.2670443, slope_per_c = 0.0040063697, shift_c = 0.28608765 |
| trim | ff | ratio_0 = 1.1177296, ratio_20 = 1.1981976, ratio_37 = 1.2656148, ratio_60 = 1.357989, ratio_85 = 1.4623257, error_max_c = 0.73626702, untrimmed_error_c = 3.7558583, f_ptat_37_mhz = 1.3531121 |
| trim | ss | no figure printed |
| trim | tt | ratio_0 = 1.117846, ratio_20 = 1.1992684, ratio_37 = 1.2665361, ratio_60 = 1.3574519, ratio_85 = 1.4583874, error_max_c = 0.32323739, untrimmed_error_c = 3.9843604, f_ptat_37_mhz = 1.0299733 |
| wake | ff | wake_us = 15.834189 |
| wake | ss | wake_us = 20.444184 |
| wake | tt | wake_us = 16.820181 |

## Drawn core

osc_core is drawn by layout/osc_core.tcl, which places the kit's device generators in Magic and draws every wire by coordinates. `make layout` writes build/layout/osc_core.gds, and `make extract` extracts it and runs the core bench on it. The eight 10.2 µm MIM units sit in the inner two columns of a four by six array, A and B alternating so that both sides share one centroid, inside a ring of 16 dummies with both plates on VSS, and the array is placed between the lower rows of the two comparators. Each comparator's input pair is a quad of 2 µm fingers over two rows. Comparator B and the side-B switches and drivers are the side-A ones mirrored about the centre line, and the latch, clock buffer and clamps sit between them. Sources, drains and taps leave every device upwards on metal1 to metal2 tracks above its row, gates leave downwards, and metal3 trunks join the rows. doc/layout.png is drawn from the GDS by tools/render_layout.py.

The extracted wiring puts 100.7 fF on ca and 101.0 fF on cb. About 39 fF of each is metal4 to metal3 capacitance that Magic reports under the MIM plates, in addition to the devices. The units were cut from 11 µm to 10.2 µm so that each side stays near 1 pF with its wiring.

These figures come from `signoff run signoff/osc_core.toml` on the extracted layout, which ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic rules | no violation |
| LVS | 110 devices and 9 ports match |
| Area (osc_core.area_um2) | 9,448 µm² |
| Wiring capacitance | 670 fF |
| core_duty at tt, ss, ff | 0.083%, 0.246%, 0.026% |
| Core period at tt, ss, ff | 0.935 µs, 1.141 µs, 0.709 µs |
| Fault crossed_capacitor_unit | caught, core_duty 20.9% to 22.0% |

## Use

```
make typ     # set up, then run the whole converter at 27 °C and 1.8 V and print its figures
make test    # set up, run the Python tests and the whole sign-off
```

`make wake CORNER=ss TEMP=0` measures wake-up at one corner and temperature.

Tools that must be on the machine: ngspice 45, Icarus Verilog, GNU make, Python 3 with venv, and `signoff`, the project's sign-off. `make` installs the Python packages (numpy, scipy, matplotlib, pytest) into `.venv`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | analog blocks, one SPICE subcircuit a file |
| rtl/ | conversion controller (SystemVerilog) |
| bench/ | ngspice benches and the controller's cosimulation wrapper |
| tools/ | measurement scripts run after the benches |
| tests/ | pytest tests of the measurement code, their cases and planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, performance figures and notes on design failures |
