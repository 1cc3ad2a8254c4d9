# PTAT mirror copy error at ff and 85 °C

The first trim run at ff gave an error of 2.32 °C after trim, against 0.41 °C at tt and 0.70 °C at ss. The ratio rose above its straight line at 60 and 85 °C. Operating points of ptat_gen alone at ff showed every mirror output 0.85% above the R0 current at 85 °C, against 0.45% at 60 °C, and the loop current 2.2% above ΔVBE/R0, against 1.6%. Zeroing every junction area and removing each PD clamp in turn changed neither figure, so the cause lies in the mirror's channels.

The reference branch's mirror units ran at VDS = 0.198 V and the output units at 0.22 to 0.23 V, because the reference branch must fit its unit, cascode and top device inside one VSG of about 0.26 V at ff and 85 °C. With l=4 units the drain-induced barrier lowering turned that 30 mV into a copy error that grows quickly with temperature.

| Attempt | Change | IREF_C/I at ff, 0 / 60 / 85 °C |
|---|---|---|
| first cut | units w=32 l=4, cascodes l=2, top devices w=160 | 1.0054 / 1.0054 / 1.0089 |
| 1 | cascodes l=4 | 1.0045 / 1.0049 / 1.0085 |
| 2 | top devices w=480 | 1.0038 / 1.0039 / 1.0073 |
| 3 | units w=64 l=8, same W/L | 1.0027 / 1.0025 / 1.0037 |

Attempt 3 keeps the units' VSG, so the headroom at ss, 1.62 V, 0 °C stays at 88 mV, and it was taken into the design. The remaining rise of the loop current above ΔVBE/R0 at 85 °C (0.25% from 60 to 85 °C at ff) does not come from the mirror units and is not explained yet.
