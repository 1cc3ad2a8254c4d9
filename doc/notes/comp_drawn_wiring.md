# Comparator delay with the drawn wiring

The comparator bench ran vaf_comp from its schematic, with no wiring. It is now a command bench (tools/comparator_bench.py) that cuts both comparators out of the extracted osc_core, with their own devices and every capacitor on their inner nets and on their outputs (qa, qb). A capacitor to any other net of osc_core is tied to VSS. Each comparator carries about 71 fF of wiring in all, and the common-mode sweep now starts at 0.50 V, where OSC-CON locks at ss, 0 °C, low R and C.

With the wiring the delay misses the 40 ns of comparator_delay at every corner. On the schematic of osc_core the same script gives 22.7 ns at tt (19.3 ns at 0.55 V, as the old deck did).

| VCM | tt | ss | ff | ss, 0 °C, low R and C |
|---|---|---|---|---|
| 0.50 V | 53.5 ns | 65.7 ns | 45.6 ns | 65.7 ns |
| 0.55 V | 47.1 ns | 55.2 ns | 42.4 ns | 55.2 ns |
| 0.70 V | 38.4 ns | 40.3 ns | 38.4 ns | 40.3 ns |
| 0.85 V | 37.0 ns | 37.3 ns | 37.7 ns | 37.3 ns |
| 1.00 V | 36.5 ns | 37.4 ns | 37.3 ns | 37.4 ns |
| 1.15 V | 36.2 ns | 48.6 ns | 36.9 ns | 48.6 ns |

Most of the added delay sits on o1, the first stage's output, which swings on 0.5 µA per side. Removing the capacitors of one net at a time from comparator A at tt gave these delays at 0.55 and 0.85 V:

| Removed | 0.55 V | 0.85 V |
|---|---|---|
| nothing | 47.1 ns | 37.0 ns |
| every capacitor | 19.7 ns | 13.9 ns |
| on o1 (13.6 fF) | 23.4 ns | 17.5 ns |
| o1 to o2 only (2.7 fF, across the gain stage) | 40.9 ns | 31.8 ns |
| on o2 (11.8 fF) | 38.6 ns | 29.5 ns |
| on OUT (19.6 fF) | 46.6 ns | 36.6 ns |

We tried three changes on comparator A at ss in scratch copies of the bench's deck, and changed neither vaf_comp nor the layout:

| Attempt at ss | 0.50 V | 0.55 V | 0.85 V |
|---|---|---|---|
| as drawn | 66.4 ns | 55.6 ns | 37.2 ns |
| 1: o1 wiring halved | 53.9 ns | 44.4 ns | 28.7 ns |
| 2: tail and gain-stage sink at I instead of I/2 (l=4 instead of 8) | 56.1 ns | 45.0 ns | 25.7 ns |
| 3: both | 45.9 ns | 36.0 ns | 19.7 ns |

Even both together leave the 0.50 V point at 45.9 ns. There the pair needs most of the common mode as VGS and the tail mirror is in triode (see the low common-mode note), so more current and less wiring only scale a slow stage. A fix that meets 40 ns down to 0.50 V needs more than a shorter o1 route and changes osc_core's layout either way. The VAF loop keeps the period independent of the delay itself, but a delay this large lowers V_C at the low common-mode end, and its change with temperature differs between the two oscillators.
