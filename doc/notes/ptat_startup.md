# PTAT start-up

Four problems were met on the way to the present start-up branch.

- The first sense node was the pair gate g. At a few nA the diode stack on e1 still holds g near 0.6 to 0.7 V, so the sense read the dead loop as running. On a 100 µs supply ramp the loop stayed off at tt and ss. We now sense a copy of the loop current on nb.
- Gating the pull-up with vcas removed its standing current, but vcas leaks up to about 0.6 V while the loop is off, so at ss the pull-up was too weak on the supply ramp and the loop stayed off. We kept the PD-gated pull-up. It draws 0.3 µA at ss, 0.55 µA at tt and 0.85 µA at ff while the loop runs, and this is still open.
- Settling after PD release took 8 to 15 µs because the cascode gates (about 9 pF on vcas, more on pcas) charged from a single I/5 unit. vcas now has two units and the PMOS cascodes are 16/2 per unit.
- pfet_01v8 w=0.42 l=20 fails the BSIM4 parameter check at ss (negative Pclm), so the pull-up uses l=10.

For the planted dead start-up fault, we first tried the pull-up gate on VDD. At ff, 85 °C on the supply ramp the loop then started from leakage alone, so that fault was not dead. The planted fault moves the drain of injector XSI1 from pn to g, which holds g at VSS while sn is high. With it, the current stays below 0.2 µA on the ramp and dies within 1 µs of PD release at tt, ss and ff. The release glitch reaches 1.9 µA at ff.

In our own start-up bench the charge outputs first went to ideal 1.2 V sources. At VDD = 0 those sources powered the loop backwards through the PMOS outputs, so the ramp runs started from a live state. The transient loads are now 400 kΩ to VSS.

## Open: glitches from the oscillators

In the startup bench with the whole tfc_analog, the PTAT current shows glitches of about ±3% lasting about 100 ns, roughly every 10 µs. They set settle_us to 15.2 µs at tt and 19.5 µs at ff, against a 10 µs limit. The ss run meets it (6.8 µs).

A copy of the tt release run with more nodes saved shows the cause at 18.77 µs. ICHG_C jumps from 0.93 V to 1.76 V for about 100 ns, so the ICHG_C output leaves saturation and its cascode kicks pcas up by 15 mV. Because pcas is shared with the loop branches, the loop current dips by 1% and then overshoots by 1.4%.

A trial with 1.8 pF MIM capacitors from pn and pcas to VDD moved the glitch in time but did not remove it (23.4 µs at tt), so they were taken out again. Two fixes remain to be tried: a charge path in osc_core that never leaves ICHG open, and a cascode bias line for the five outputs that is separate from the one of the loop branches.
