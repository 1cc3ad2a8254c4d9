# OTA offset set by its load mirror

The untrimmed error at 37 °C spread from −1.8 to +18.9 °C over the 8 mismatch seeds of CI, far more than the hand estimate. We split the ratio's mismatch by block with a DC deck (`make mismatch-static`, bench deck mismatch_static): the OTAs in a DC servo at their target nodes, ptat_gen with its real loads, R_C and the divider, 40 seeds at tt and 37 °C, with mismatch switched off inside one block at a time by a local `MC_MM_SWITCH=0`.

The two OTAs gave 1.3% of ratio sigma. Each had 4.6 mV of input offset sigma, and a 1 mV step on one gate of the NMOS load mirror moved the input offset by 3.3 mV. The pair is degenerated to a Gm near 2.9 µS at its bias, while the bare mirror has a gm near 11 µS, so the mirror's VGS mismatch (1.35 mV sigma for the pair of w=2 l=8 devices) reached the input multiplied by their ratio.

We degenerated the mirror with the pair's own resistor unit (260 kΩ, 0.1 V drop). The input offset fell to 2.5 mV sigma (40 seeds), the OTAs' share of ratio sigma from 1.3% to 0.9%, and the phase margin at tt and ss moved by less than 0.2°. The second-stage device stays undegenerated, so that its right-half-plane zero stays near 1 MHz, and the 0.1 V that n1 now sits below n0 costs about 1 mV of systematic offset at tt, which the two-point trim removes with the rest of the gain error.
