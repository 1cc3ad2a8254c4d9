# PTAT start-up sense at high R, 0 °C and 1.98 V

## Fault

With high R the PTAT current is lower, and at 0 °C and 1.98 V the PD-gated pull-up on sn delivers the most. XSD, which copies nb, then no longer held sn low while the loop ran, so the start-up injectors kept acting on pn, pcas and vcas. None of the benches' corners or crossings sits at these points, so CI did not see it.

XSD at w=3 l=2 (twice its width) kept sn below 40 mV at every point, but it trips the sense earlier during start-up. In a transient of ptat_gen alone at ss the release settled to 1% in 10.3 µs against 9.3 µs, and w=2 gave 10.5 µs. The startup bench read 9.92 µs at ss against its 10 µs limit, so we did not keep it.

## Fix

We left the pull-up and XSD as they were, so the sense trips at the same loop current as before. A second copy of nb (XSH, w=3 l=2) is switched in parallel with XSD once sn has fallen below the switching point of a small inverter (XHP, XHN). The inverter output (hold) drives the switch XHS. The weak nfet in the inverter puts the switching point at 0.7 to 1.0 V, so XSH joins early in the release. After that the sense pulls down with three times the strength of XSD alone, and the pull-up cannot lift sn again while the loop runs.

The hysteresis cannot lock a dead loop. With the loop off, nb is at VSS and both XSD and XSH are off, so the pull-up lifts sn whatever the state of hold. While PD is high, sn is clamped low and hold sits at VDD, but XSH has no gate drive.

We also tried weakening the pull-up while sn is low, with a stack of l=10 devices that a switch on hold bypasses during start-up. It held sn below 25 mV, but in the ptat_gen-alone transient at ss the release settled to 1% 0.1 to 0.7 µs later than before (9.4 to 9.9 µs against 9.26 µs, for one to six devices in the stack). A w=6 XSH settled faster (7.8 µs at ss in the startup bench) but raised the tt start-up overshoot to 1.09 and the IREF_C peak to 1.13.

## Results

Operating points of ptat_gen alone, in plain ngspice with the charge outputs held at 1.0 V and IREF_C into nine R0 units. The reference column is the same circuit with sn tied to VSS, which is the loop with its start-up branch fully off.

| Devices, R and C, VDD, temperature | sn before | sn now | Loop current over design, before / now / reference | IREF_C over loop current, before / now / reference |
|---|---|---|---|---|
| ff, low, 1.98 V, 0 °C | 0.10 V | 0.019 V | 1.012 / 1.012 / 1.012 | 1.0031 / 1.0031 / 1.0031 |
| ff, nominal, 1.98 V, 0 °C | 0.51 V | 0.022 V | 1.027 / 1.013 / 1.013 | 1.0140 / 1.0034 / 1.0034 |
| ff, high, 1.98 V, 0 °C | 0.60 V | 0.025 V | 1.100 / 1.013 / 1.013 | 1.0689 / 1.0036 / 1.0036 |
| tt, high, 1.98 V, 0 °C | 0.46 V | 0.021 V | 1.015 / 1.013 / 1.013 | 1.0055 / 1.0037 / 1.0037 |
| fs, high, 1.98 V, 0 °C | 0.62 V | 0.022 V | 1.047 / 1.013 / 1.013 | 1.0282 / 1.0034 / 1.0034 |
| ff, high, 1.98 V, 85 °C | 0.09 V | 0.022 V | 1.016 / 1.016 / 1.016 | 1.0031 / 1.0031 / 1.0031 |
| ss, high, 1.62 V, 0 °C | 0.023 V | 0.007 V | 1.011 / 1.011 / 1.011 | 1.0033 / 1.0033 / 1.0033 |

The fs row was not in the first table. Over the whole grid of tt, ss, ff, sf and fs devices, low, nominal and high R and C, 1.62 and 1.98 V, and 0 and 85 °C (60 points), sn is at most 25 mV. The loop current is within 0.08% of the reference and the IREF_C copy agrees with the reference to 0.01% at every point. The largest difference (0.08% at tt, high R and C, 1.62 V, 0 °C) is at a point where sn is 8 mV and the injectors are off. The old design also differs from the reference by up to 0.07% at such points. The supply current at ff, high R and C, 1.98 V, 0 °C drops from 14.1 µA to 12.2 µA, because the loop no longer runs 10% high.

The startup bench with the extracted osc_core (`signoff sim signoff/ikawaketherm.toml startup --corner CORNER --samples 0 -j 1`):

| Corner | settle_us before | settle_us now | ipeak_ratio | iref_c_peak_ratio | vc_preset_ratio |
|---|---|---|---|---|---|
| ss | 9.92 | 9.63 | 1.012 | 1.007 | 0.869 |
| tt | 6.57 | 2.79 | 1.042 | 1.023 | 0.883 |
| ff | 8.09 | 6.64 | 1.002 | 1.004 | 0.838 |

Other checks on the new sense:

- The planted dead start-up fault, applied to a copy, is still caught by the startup bench at tt (settle_us 20 µs against the 10 µs limit, the loop current stays below 0.3% of design).
- `signoff sim signoff/ikawaketherm.toml pdcurrent --corner ff --samples 0 -j 1` reads 100 nA against the 200 nA limit.
- `signoff sim signoff/ikawaketherm.toml headroom --corner ss --samples 0 -j 1` reads 60 mV for both the old and the new sense once the deck sets reltol=1e-4 (note: PTAT headroom at ss, 0 °C). With the default reltol it read 68 mV for the old netlist and 64 mV for the new one.

The operating points and the ptat_gen-alone transients were run in plain ngspice with the kit's corner files. The startup, headroom and pdcurrent figures come from `signoff sim` with the extracted osc_core and the ptat_gen schematic. No mismatch samples were run.

## Open

In the ptat_gen-alone transient at ff, high R and C, 1.98 V, 0 °C (PD released at 1 µs, the same loads as the startup bench's ramp copy), the loop current overshoots after release. Its 1 µs running mean peaks at 1.35 of the final value with the new sense, and that of IREF_C at 1.51. The old design peaked at 1.22 of its own final value, which was itself 8.6% high, or about 1.31 of the correct one. The overshoot starts after sn is already low, so it comes from the kicks on pn, pcas and vcas rather than from the sense. No bench corner sits at this point.
