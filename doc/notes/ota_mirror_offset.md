# OTA offset set by its load mirror

The untrimmed error at 37 °C spread from −1.8 to +18.9 °C over the 8 mismatch seeds of CI, far more than the hand estimate. We split the ratio's mismatch by block with a DC deck (`make mismatch-static`, bench deck mismatch_static): the OTAs in a DC servo at their target nodes, ptat_gen with its real loads, R_C and the divider, 40 seeds at tt and 37 °C, with mismatch switched off inside one block at a time by a local `MC_MM_SWITCH=0`.

The two OTAs gave 1.3% of ratio sigma. Each had 4.6 mV of input offset sigma, and a 1 mV step on one gate of the NMOS load mirror moved the input offset by 3.3 mV. The pair is degenerated to a Gm near 2.9 µS at its bias, while the bare mirror has a gm near 11 µS, so the mirror's VGS mismatch (1.35 mV sigma for the pair of w=2 l=8 devices) reached the input multiplied by their ratio.

We degenerated the mirror with the pair's resistor unit (260 kΩ, 0.1 V drop). The input offset fell to 2.5 mV sigma over 40 seeds, but at the ff, 85 °C, 1.98 V, high-R crossing the ota bench's first-stage margin fell from 181 mV to −5 mV: n1 sits at the undegenerated second stage's VGS, so xmn1 lost the whole drop, which scales with ΔVBE and reaches 0.12 V hot. A longer second-stage device (w=1 l=16) raised n1 too little and cost 9° of phase margin at tt.

We kept a shorter unit (100 kΩ, about 40 mV at tt). The offset is 3.2 mV sigma over 40 seeds (from 4.6 mV), the systematic offset −0.4 mV at tt, the first-stage margin at least 110 mV at ff and at both ff crossings, and the phase margin within 0.5° of the old one at tt and ff (ota bench, schematic). The second-stage device stays undegenerated, so that its right-half-plane zero stays near 1 MHz.
