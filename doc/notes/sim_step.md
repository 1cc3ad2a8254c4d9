# Time step of the oscillator benches

With the benches' first maximum step of 2 ns, trim runs of tfc_analog showed extra or missing clock edges every 10 to 20 µs and a period-by-period ratio spread of 0.2 to 0.4% after lock. Printing every point around one event at 85 °C showed the latch nodes alternating between two values on successive steps, with overshoot past both rails. This is the ringing of the trapezoidal rule on stiff nodes, and here it held the latch between states for several steps. Gear integration at 2 ns was worse, since it holds a metastable latch as if it were stable, and xmu = 0.45 gave many more glitches. trtol = 1 removed the glitches but left a 0.23% ratio spread.

| Max step, method | Glitches in 40 µs at 85 °C | Ratio spread after lock | CPU for 40 µs |
|---|---|---|---|
| 2 ns, trapezoidal | 7 edges | 0.28% | 52 s |
| 2 ns, gear | 9 edges | 0.12% over two periods | 43 s |
| 2 ns, trtol = 1 | 0 | 0.23% | 85 s |
| 1 ns, trapezoidal | 2 edges | 0.25% | 95 s |
| 0.5 ns, trapezoidal | 0 | 0.07% | 176 s |

The oscillator benches (convert, trim, supply, wake, startup) now use a 0.5 ns maximum step with the default trapezoidal rule. The runs were plain ngspice decks of tfc_analog at tt with `option temp=85`. The cost is about three times the plan's budget of one core-minute for a 40 µs run, which is recorded in doc/performance.rst.

A later check at 37 °C, tt, with the present netlist (mirror units w=32 l=8), compared gear with the 0.5 ns trapezoidal run on the trim deck as `signoff sim` writes it, cut to one temperature. The CPU column is user time from `/usr/bin/time`, with ngspice running two threads while the sign-off used the other cores, so it is not comparable with the table above.

| Max step, method | Ratio spread after lock | f_ptat | CPU for 40 µs |
|---|---|---|---|
| 0.5 ns, trapezoidal | 0.125%, locked | 1.02997 MHz | 321 s |
| 1 ns, gear | 0.228%, refused as not locked | 1.03008 MHz | 135 s |
| 2 ns, gear | 92%, false edges | 1.0814 MHz | 90 s |

Gear does not buy the step back, so the 0.5 ns trapezoidal step stays, and the plan's CPU budget stays unmet (signoff/pending, row sim_cpu_40us).

## Second study, near lock

A study against a 0.1 ns reference (`make step-study`, tt, 37 °C, the trim deck's near-lock start, ratio averaged over 4 to 16 µs) showed that the 0.5 ns trapezoidal step is itself 0.038% off the reference, beyond the 0.02% allowed. Of the settings within 0.02%, 2 ns with trtol=1 is the cheapest (45 s for 16 µs) but scatters V_C from period to period by 0.12 mV, so the settling test reads drift of up to 0.09% where the limit is 0.005%. The benches now use 1 ns with trtol=1 (59 s, 0.003% off, 0.02 mV scatter). The table is in doc/performance.rst.

The near-lock start also needed care. Starting the ramping capacitor from zero threw V_C 0.11 V above lock within the first period at tt, because the OTA starts fully unbalanced with a quiet target node. Starting it at its target, with the OTA output stage at its balanced gate voltage, leaves about 35 mV at tt and 4 mV at ss, and the delays in the V_C estimate (63 and 76 ns) split that difference.
