# PTAT generator

ptat_gen forces the ΔVBE of a 1:8 pnp_05v5_W3p40L3p40 pair across one res_high_po unit (XR0, l=28). The pair gate g is shared by two nfet_01v8_lvt devices whose sources sit on the 1x emitter (e1) and on the top of R0 (r0p), so equal VGS at equal current gives I·R0 = (kT/q)·ln 8. Both pair devices have lvt cascodes on a ground-referenced gate (vcas), so d1 and d2 sit at one voltage that does not follow VDD. The pair and its cascodes have their bodies tied to their sources, which assumes an isolated p-well over deep n-well in layout.

The PMOS mirror is built from 37 repeated pfet_01v8_lvt units (w=32 l=4), five per unit current. Its cascodes share pcas, which comes from a weak diode fed by a ground-referenced copy of I/5 (nb). The reference and loop branches carry a wide top device on the same gate, because pn follows VDD while g does not, and a single cascode left the two mirror units about 1 mV apart over the supply range.

## Ports

| Port | Direction | Value |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | input | active high, from a standard cell |
| ICHG_P | output, sources | I (5 units) |
| ICHG_C | output, sources | 0.8·I (4 units) |
| IREF_C | output, sources | I, into R_C = 9 R0 |
| IB_P, IB_C | output, sources | I, into each oscillator's XNB diode |

## Start-up and power-down

While the loop is off, a PD-gated weak pull-up holds sn high and two injectors pull pn and pcas to VSS. A copy of the loop current on nb pulls sn down once the loop carries about a third of I. The pull-up keeps drawing 0.3 to 0.85 µA while the loop runs.

PD opens XSW (pfet_01v8), which feeds every PMOS branch, and the PD-gated pull-up. PD also clamps pn and pcas to VDD and g, vcas, nb, sn, both pair drains and the emitter nodes e1, ec and r0n to VSS. The emitter nodes would otherwise discharge only through the PNP junctions, far slower than any power-down. ptat_gen makes its own pdb.

## Results

All figures are schematic simulations. The headroom rows come from `signoff sim signoff/ikawaketherm.toml headroom --corner X`. The rest come from plain ngspice runs with the scratch model headers, where the charge outputs were held at 1.2 V (DC) or loaded by 400 kΩ (transients), IREF_C drove 9 R0 units and IB_P and IB_C drove nfet_01v8 w=1 l=4 diodes.

| Figure | Corner | Value |
|---|---|---|
| I and ΔVBE/R0 | tt, 1.8 V, 0 °C | 1.741 µA, 1.720 µA (+1.2%) |
| I and ΔVBE/R0 | tt, 1.8 V, 37 °C | 1.944 µA, 1.919 µA (+1.3%) |
| I and ΔVBE/R0 | tt, 1.8 V, 85 °C | 2.189 µA, 2.156 µA (+1.5%) |
| I change over 1.62 to 1.98 V | tt, 37 °C | 0.077% |
| Own current (supply less the five outputs) | tt, 1.8 V, 27 °C | 5.9 µA |
| Headroom margin_mv | ss / tt / ff | 86 / 304 / 484 mV |
| Headroom margin, ss with low R, 0 °C, 1.62 V | crossing | 64 mV (scratch run) |
| Settling to 1% after PD release | tt / ss / ff | 5.5 / 6.8 / 2.9 µs |
| Settling after a 100 µs supply ramp | tt / ss / ff | settled before the ramp ends |
| PD current from a transient | ff, 85 °C | 8.5 nA |
| startup bench settle_us (whole tfc_analog) | tt / ss / ff | 15.2 / 6.8 / 19.5 µs, limit 10 |

In the startup bench the loop itself reaches the 1% band 5.5 µs (tt) and 3.2 µs (ff) after PD release. The misses come from short glitches of about ±3% and 100 ns, described in the start-up note.
