# PTAT generator

ptat_gen forces the ΔVBE of a 1:8 pnp_05v5_W3p40L3p40 pair across one res_high_po unit (XR0, l=28). The pair gate g is shared by two nfet_01v8_lvt devices whose sources sit on the 1x emitter (e1) and on the top of R0 (r0p), so equal VGS at equal current gives I·R0 = (kT/q)·ln 8. Both pair devices have lvt cascodes on a ground-referenced gate (vcas), so d1 and d2 sit at one voltage that does not follow VDD. The pair and its cascodes have their bodies tied to their sources, which assumes an isolated p-well over deep n-well in layout.

The PMOS mirror is built from 37 repeated pfet_01v8_lvt units (w=32 l=8), five per unit current. The units were w=32 l=4 in the first cut; that length left a 0.9% copy error at ff and 85 °C, which bent the ratio by 2.3 °C after trim (failure note: PTAT mirror copy error at ff and 85 °C). Its cascodes share pcas, which comes from a weak diode fed by a ground-referenced copy of I/5 (nb). The reference and loop branches carry a wide top device on the same gate, because pn follows VDD while g does not, and a single cascode left the two mirror units about 1 mV apart over the supply range.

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

While the loop is off, a PD-gated weak pull-up holds sn high. Three weak devices then move the loop's bias nodes towards their operating points, never past them:

- XSI1 (w=0.42 l=3) pulls pn down at a rate that lets the nb copy of the loop current rise and pull sn low before pn passes its final value.
- XSI2 pulls pcas down through the diode XSK, so pcas stops about one PMOS threshold above VSS.
- XSV, an lvt follower on sn, lifts vcas to one threshold below sn, near the pair cascodes' bias.

XSD (three times XNB) pulls sn low once the loop carries about a third of I. Once sn is below the switching point of a small inverter (output hold), XHS switches in XSH, a second copy of nb, so the sense pulls down three times harder while the loop runs. Without it the pull-up lifted sn to 0.5 to 0.6 V at 0 °C and 1.98 V with ff devices or high R, and the half-on injectors ran the loop up to 10% high (note on the start-up sense at high R). With the loop off nb is at VSS, so neither copy can hold a dead loop. The pull-up keeps drawing 0.3 to 0.85 µA while the loop runs. A stronger injector makes every mirror output dump charge into its node, because the units run near weak inversion and pn far below its point multiplies their current (failure note: PTAT start-up overshoot and slow settling).

PD opens XSW (pfet_01v8), which feeds every PMOS branch, and the PD-gated pull-up. PD also clamps pn and pcas to VDD and g, vcas, nb, sn, both pair drains and the emitter nodes e1, ec and r0n to VSS. The emitter nodes would otherwise discharge only through the PNP junctions, far slower than any power-down. ptat_gen makes its own pdb.

## Results

The operating-point rows come from a plain ngspice run of ptat_gen alone, on the present netlist, with the charge outputs held at 1.0 V, IREF_C into 9 R0 units and IB_P, IB_C into nfet_01v8 w=1 l=4 diodes. They are schematic figures.

| Figure | Corner | Value |
|---|---|---|
| I against ΔVBE/R0, 0 / 60 / 85 °C | ff, 1.98 V, operating point | +1.24 / +1.42 / +1.56 % |
| IREF_C / I, 0 / 60 / 85 °C | ff, 1.98 V, operating point | 1.0032 / 1.0025 / 1.0028 |

The bench figures of ptat_gen (headroom, current against supply, start-up, power-down current) and of the whole converter come from the whole sign-off run and are in the README's table of results.
