# PTAT mirror copy error at ff and 85 °C

The first trim run at ff gave an error of 2.32 °C after trim, against 0.41 °C at tt and 0.70 °C at ss. The ratio rose above its straight line at 60 and 85 °C. Operating points of ptat_gen alone at ff showed every mirror output 0.85% above the R0 current at 85 °C, against 0.45% at 60 °C, and the loop current 2.2% above ΔVBE/R0, against 1.6%. Zeroing every junction area and removing each PD clamp in turn changed neither figure, so the cause lies in the mirror's channels.

The reference branch's mirror units ran at VDS = 0.198 V and the output units at 0.22 to 0.23 V, because the reference branch must fit its unit, cascode and top device inside one VSG of about 0.26 V at ff and 85 °C. With l=4 units the drain-induced barrier lowering turned that 30 mV into a copy error that grows quickly with temperature.

| Attempt | Change | IREF_C/I at ff, 0 / 60 / 85 °C | Outcome |
|---|---|---|---|
| first cut | units w=32 l=4, cascodes l=2, top devices w=160 | 1.0054 / 1.0054 / 1.0089 | trim at ff 2.32 °C |
| 1 | cascodes l=4 | 1.0045 / 1.0049 / 1.0085 | dropped |
| 2 | top devices w=480 | 1.0038 / 1.0039 / 1.0073 | dropped |
| 3 | units w=64 l=8, same W/L | 1.0027 / 1.0025 / 1.0037 | start-up 13.0 / 14.1 / 12.3 µs at tt / ss / ff (limit 10); the 0 °C trim runs did not lock within 40 µs at any corner |
| 4 | units w=48 l=6, and the pair cascodes XMC1, XMC2 w=48 l=6 | 1.0036 / 1.0034 / 1.0053 | trim at ff 1.52 °C; start-up at ss 8.4 µs |
| 5 | units w=32 l=8 (W/L 4), and XMC1, XMC2 w=32 l=8 | 1.0032 / 1.0025 / 1.0028 | trim at ff 0.74 °C; start-up at ss 8.9 µs; headroom at ss 60 mV |

The copy figures come from an operating point of ptat_gen alone at ff, 1.98 V, with the charge outputs held at 1.0 V and IREF_C into 9 R0 units. The trim, start-up and headroom figures come from `signoff sim` of the trim, startup and headroom benches at the corner named.

Attempt 3 copied well but quadrupled the gate area on pn, and the loop, whose slowest pole sits on pn, settled with a time constant near 3 µs instead of 0.8 µs. Attempt 5 keeps the gate area at twice the first cut's and halves W/L, which raises the units' VSG by about 60 mV at ff, 85 °C; the reference branch is then less squeezed (its units sit 22 mV below the output units rather than 37 mV), and the loop current's rise above ΔVBE/R0 from 0 to 85 °C falls from 0.91% to 0.32%. The cost is headroom at ss, 1.62 V, 0 °C: 60 mV against 88 mV, with the limit at 50 mV. Attempt 5 is in the design.

Attempts 4 and 5 were made by a text substitution of the unit size that also caught the pair cascodes XMC1 and XMC2, which share the unit's length; the runs above are of that netlist, and it is the one in the design. With XMC1 and XMC2 back at w=64 the operating point differs by under 0.03% in current and copy, and the pair's VDS at ss, 0 °C rises from 0.12 to 0.15 V while XMC2's falls from 0.14 to 0.11 V; the smaller cascodes were kept because the benches ran on them.
