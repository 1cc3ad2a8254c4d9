# PTAT current against supply

The first loop used self-cascodes (cascode gates on g) on the pair and a composite PMOS mirror. At tt, 27 °C, I moved 2 to 4% over 1.62 to 1.98 V, far from the 0.1% needed.

We traced it by holding single nodes in a scratch copy. Holding the drain of the loop-side PMOS output at the pn level removed almost all of the shift, so the cause was the PMOS mirror, not the pair. The loop-side output drives g, which is ground-referenced, while the reference diode pn follows VDD. The whole supply swing therefore lands on one cascode, and the bottom units (about 0.1 V VDS, gds/id up to 5 /V) saw it.

Fixes, in the order they mattered:

- a separate pcas bias so that the mirror units sit at about 0.15 V VDS
- a wide top device on the same gate as the cascode, in the reference and loop branches only, so that the cascode VDS stays near 80 mV
- vcas from its own branch (VBE plus a weak lvt diode) in place of the self-cascode, so that the pair VDS no longer depends on the pair VGS
- L = 8 on the pair cascodes

The residue is XMC2, whose gain is near 200 because of the lvt output conductance. The final figure is 0.077% at tt, 37 °C.
