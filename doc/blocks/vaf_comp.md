# Comparator

vaf_comp is a two-stage continuous-time comparator. The nfet_01v8_lvt pair (w=4 l=0.25) runs from a tail of I/2, mirrored from the IB line by one w=1 l=8 device. A pfet_01v8 mirror loads the pair, and a PMOS common-source stage with an I/2 sink drives a two-inverter buffer. INN sits on the diode side, so o1 stays at VDD while INP is below INN and the gain stage then draws no current. Each comparator takes about I/2 while the capacitor it watches is below VC.

In power-down the tail and the sink are cut by nfet_01v8 switches, the stage-1 nodes are clamped to VDD, o2 and the mirror stack nodes to VSS, and OUT is low. These are also the levels of the idle state, so OUT gives no pulse at release.

## Delay

The delay is taken from INP crossing VCM to OUT crossing VDD/2, with INP ramping at 2.4 V/us through 1 kOhm into 1 pF and OUT loaded by the latch input inverter and NAND. IB comes from a w=1 l=4 diode fed by 2 uA. The row comparator_delay allows 40 ns at every corner.

| VCM | tt | ss | ff |
|---|---|---|---|
| 0.55 V | 24.3 ns | 29.2 ns | 21.4 ns |
| 0.70 V | 19.3 ns | 20.4 ns | 19.1 ns |
| 0.85 V | 18.4 ns | 18.7 ns | 18.5 ns |
| 1.00 V | 18.0 ns | 18.5 ns | 18.1 ns |
| 1.15 V | 17.7 ns | 24.2 ns | 17.7 ns |

These come from `signoff sim signoff/ikawaketherm.toml comparator --corner CORNER` (bench/comparator.spice).

We also ran the same deck outside signoff at crossings of the corners, with the design current of the temperature:

| Case | Worst delay |
|---|---|
| ss, 1.62 V, 0 °C, 1.76 uA | 30.3 ns |
| ss, 1.98 V, 0 °C, 1.76 uA | 29.5 ns |
| ff, 1.62 V, 85 °C, 2.31 uA | 20.5 ns |

The 0.55 V case is always the slowest, because the tail mirror is in triode there. A wider pair does not help (see the low common-mode note).
