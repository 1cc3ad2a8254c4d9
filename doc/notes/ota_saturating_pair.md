# Slow lock from a saturating input pair

The first vaf_ota had a bare pfet_01v8_lvt pair (w=4 l=10, 0.5 µA tail) and a 2.3 pF Miller capacitor, sized for Cc/gm1 near 1 µs. In osc_ptat at tt the loop took well over 20 µs to settle, and V_C slewed down from the rail at about 0.1 V/µs.

The ramp swings INN about ±0.5 V around the target, far beyond the pair's linear range. The averaged output current is then Itail·(2e/Vpeak) for an average error e, so the effective transconductance was Itail/Vpeak (0.5 µS), not gm1 (2.5 µS), and the loop was five times slower than designed. A small-signal AC bench could not see this.

We degenerated the pair with about 260 kΩ of res_high_po in each source and raised the tail to 2I/5. Gm is now about 1.9 µS with a linear range near ±0.4 V, so the AC figure and the locked loop agree, and Cc fell to 1.8 pF.
