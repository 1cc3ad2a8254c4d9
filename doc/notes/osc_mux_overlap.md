# Ramp mux overlap at the swap

The mux gates first took ga and gb and their inverted copies. At each swap the NMOS of the outgoing gate turned off in the same gate delay as the PMOS of the incoming gate turned on. For a short time both gates conducted, and charge from the capacitor at its peak flowed through VOSC into the freshly reset one. With a 0.1 ns time step the fresh ramp started about 10 mV high. After the charge switches were widened to w=2, a 1 ns step made the new capacitor jump to 0.18 V, and an open-loop run at tt gave 1.15 MHz instead of 0.95 MHz, so the result depended on the solver step as well.

We added non-overlap logic. Each side's enable is a NOR of its own reset line and the other side's NMOS gate, so a gate can open only after the other one has fully closed. The gap is about 0.2 ns at tt. The open-loop run now gives 0.951 MHz with both steps.
