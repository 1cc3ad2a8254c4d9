# Latch reset race in osc_core

In the first integrated runs of tfc_analog the clocks showed runt pulses and split periods at some swaps, and ICHG flew up to 1.8 V for up to 100 ns while both sides sat in reset. Each side's charge switch and reset switch were driven by one line taken from the latch node that changes first when that side's comparator trips. The reset then discharged the capacitor, and so ended the comparator's set pulse, before the second latch node had moved, so the set pulse could be too short to flip the latch.

Each reset switch now has its own line (ra, rb), a NAND of PDB and the latch node that changes last for that side. A capacitor is discharged only once the latch has regenerated. The charge switches and the ramp mux keep their old lines. In power-down both reset lines stay high, as before.

With this change a 40 µs osc_ptat run at tt with 2 ns steps showed no glitch, where the old circuit gave one. The integrated runs still showed glitches at 2 ns steps, which turned out to be numerical (see sim_step.md).
