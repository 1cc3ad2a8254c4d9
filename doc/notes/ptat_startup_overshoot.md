# PTAT start-up overshoot and slow settling

The first landed start-up pulled pn and pcas to VSS through w=1 l=1 injectors. pn has about 36 pF of gate on it (37 units of w=32 l=8), and the injector moved it by 0.5 V in about 100 ns, long before the nb copy could rise and turn sn off. The units run near weak inversion, so pn 0.1 to 0.2 V below its point made every mirror output dump several times its final current into its node. In ptat_gen alone the PTAT current peaked at 2.8 to 3.0 times its final value and IREF_C at 3.2 to 3.5 times, at tt, ss and ff. In tfc_analog OSC-CON's integrator then chased the high target, which is the overshoot behind the ss trim lock failure.

The slow tail is a separate matter. After the overshoot the current decays with a time constant of 1.7 µs at tt and 1.9 µs at ss. The pole on pn (its gate capacitance over the gm of the five reference units) is stretched by 1/(1 − T), where T ≈ 0.53 is the gain round the ΔVBE loop at its operating point. With w=16 l=4 units (a quarter of the gate area) the same loop settled with a 0.5 µs time constant at tt, so the units' gate area sets it.

## Attempts

The figures come from plain ngspice runs of ptat_gen alone with the loads of the startup bench's ramp part, released 1 µs after the supply is up and run for 11 µs. The settling time is to 1% of the final current, counted from the release. The last two rows are from `signoff sim signoff/ikawaketherm.toml startup --corner ss|ff`, which releases tfc_analog.

| Attempt | Change | Peak I / IREF_C, tt, ss, ff | Settling | Outcome |
|---|---|---|---|---|
| first cut | XSI1, XSI2 w=1 l=1 to VSS | 2.95 / 3.49, 2.78 / 3.45, 2.96 / 3.19 | 7.6, 7.9, 7.3 µs | overshoot |
| 1 | sn as a diode, XSI1 a 1:1 copy of the pull-up current | loop still off 11 µs after release at tt and ss | | dropped: a few hundred nA cannot move 36 pF in time |
| 2 | XSI1 w=0.42 l=4 and w=0.42 l=10, old pcas injector | 1.01 to 1.29 | 9.2 to 9.8 µs with l=4; with l=10 the current reached a quarter of its design value at ss | dropped |
| 3 | XSI1 w=0.42 l=4, pcas pulled down through a PMOS diode (XSK), vcas lifted by a follower on sn (XSV), XSD w=1 l=1 | 1.20 / 1.02, 1.17 / 1.00, 1.00 / 1.00 | 3.8, 6.0, 7.9 µs | dropped: at ss and 1.98 V sn stayed at 0.55 V with the loop running, because the short XSD copies nb badly, and the current moved 0.90% over 1.62 to 1.98 V |
| 4 | attempt 3 with XSD w=1.5 l=2 (sn below 84 mV at 1.98 V at every corner) and an lvt XSV | 1.11 / 1.01, 1.08 / 1.01, 1.00 / 1.00 | bench at ss 10.7 µs | dropped, over the 10 µs limit |
| 5 | attempt 4 with XSI1 w=0.42 l=3 | bench at ss 1.00 / 1.01, ff 1.00 / 1.01 | bench at ss 9.9 µs, ff 8.1 µs | in the design |
| 6 | a second, strong injector on pn with its own sense, tripping at a tenth of I | 2.1 to 2.7 | | dropped: a strong injector outruns any sense on nb |

The bench peaks of attempt 5 are the 1 µs running means that the startup bench reports. V_C of both oscillators never rose above its preset.

## Figures of the design

Schematic figures from `signoff sim signoff/ikawaketherm.toml startup --corner CORNER` on the design as committed. The peaks are 1 µs running means.

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_us (1%) | 6.58 µs | 9.92 µs | 8.13 µs |
| settle_fine_us (0.1%) | 11.3 µs | 14.7 µs | 13.1 µs |
| ipeak_ratio | 1.003 | 1.012 | 1.002 |
| iref_c_peak_ratio | 1.011 | 1.007 | 1.005 |
| vtgt_peak_ratio | 1.025 | 1.036 | 1.022 |
| vc_ptat_over_preset_mv | −176 | −140 | −202 |
| vc_con_over_preset_mv | −212 | −161 | −241 |

The main-branch start-up read settle_us 8.36 µs at tt in the same bench, with raw peaks of 2.92 for the current and 3.41 for IREF_C, and V_C of OSC-CON 262 mV above its preset.

`signoff sim signoff/ikawaketherm.toml wake` gives 21.0 µs at ss (20.4 µs before) and 14.6 µs at ff. At ss the PTAT current stays near zero for about a microsecond after release, and OSC-PTAT's integrator winds V_C down to about 0.6 V in that time. The ratio then recovers with a time constant of about 3.3 µs, so the overshoot is gone but the wake at ss is no shorter.

The mirror units are unchanged, so the copy at ff stays as it was. A plain ngspice run of the trim deck that `signoff sim signoff/ikawaketherm.toml trim --corner ff` generated, with its post, gives an error after trim of 0.742 °C at ff (0.74 °C before), with every temperature point locked.

## What is left

Attempt 5 removes the overshoot but lands the loop below its point, and the rest is the 1.7 to 1.9 µs tail, so the current is within 1% only after 8 to 10 µs and within 0.1% after 13 to 15 µs. Neither 5 µs to 1% nor 6 µs to 0.1% can be met while pn carries this gate area. Shorter units settle fast, but with w=16 l=4 the copy IREF_C/I at ff, 1.98 V became 1.0061 / 1.0050 / 1.0062 at 0 / 60 / 85 °C (1.0031 / 1.0025 / 1.0028 with w=32 l=8), and the loop current's rise above ΔVBE/R0 from 0 to 85 °C grew from 0.32% to 0.50%. The reference branch squeeze at ff, 85 °C described in the note on the PTAT mirror copy error comes back. Short units need a mirror whose reference units sit at the output units' drain voltage, which this pass did not reach.
