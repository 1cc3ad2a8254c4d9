# Comparator

vaf_comp is a two-stage continuous-time comparator. The nfet_01v8_lvt pair (w=4 l=0.25) runs from a tail of I/2, mirrored from the IB line by one w=1 l=8 device. A pfet_01v8 mirror loads the pair, and a PMOS common-source stage with an I/2 sink drives a two-inverter buffer. INN sits on the diode side, so o1 stays at VDD while INP is below INN and the gain stage then draws no current. Each comparator takes about I/2 while the capacitor it watches is below VC.

In power-down the tail and the sink are cut by nfet_01v8 switches, the stage-1 nodes are clamped to VDD, o2 and the mirror stack nodes to VSS, and OUT is low. These are also the levels of the idle state, so OUT gives no pulse at release.

## Delay

The delay is taken from INP crossing VCM to OUT crossing VDD/2, with INP ramping at 2.4 V/us through 1 kOhm into 1 pF and OUT loaded by the latch input inverter and NAND. IB comes from a w=1 l=4 diode fed by 2 uA. The row comparator_delay allows 40 ns at every corner, over common modes from 0.50 V (where OSC-CON locks at ss, 0 °C, low R and C) to 1.15 V.

The comparator bench (tools/comparator_bench.py) cuts both comparators out of the extracted osc_core, with every capacitor on their inner nets and outputs, about 71 fF each. With that wiring the row is missed at every corner. Most of the added delay sits on o1, the first stage's output (13.6 fF on 0.5 uA a side). These figures come from `signoff sim signoff/ikawaketherm.toml comparator --corner CORNER --samples 0 -j 1` on the drawn core (note on the drawn comparator wiring):

| VCM | tt | ss | ff |
|---|---|---|---|
| 0.50 V | 53.5 ns | 65.7 ns | 45.6 ns |
| 0.55 V | 47.1 ns | 55.2 ns | 42.4 ns |
| 0.70 V | 38.4 ns | 40.3 ns | 38.4 ns |
| 0.85 V | 37.0 ns | 37.3 ns | 37.7 ns |
| 1.00 V | 36.5 ns | 37.4 ns | 37.3 ns |
| 1.15 V | 36.2 ns | 48.6 ns | 36.9 ns |

The schematic of vaf_comp alone, with no wiring, gave the figures below (the earlier comparator deck, and `--schematic` with the present bench at tt):

| VCM | tt | ss | ff |
|---|---|---|---|
| 0.55 V | 24.3 ns | 29.2 ns | 21.4 ns |
| 0.70 V | 19.3 ns | 20.4 ns | 19.1 ns |
| 0.85 V | 18.4 ns | 18.7 ns | 18.5 ns |
| 1.00 V | 18.0 ns | 18.5 ns | 18.1 ns |
| 1.15 V | 17.7 ns | 24.2 ns | 17.7 ns |

The low common-mode end is always the slowest, because the tail mirror is in triode there. A wider pair does not help (see the low common-mode note). Halving the wiring on o1 and doubling the tail and gain-stage currents together still leave 45.9 ns at 0.50 V at ss, so the fix needs a new first stage as well as a new layout.
