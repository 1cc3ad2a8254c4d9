# Oscillator stall at a coarse time step

With osc_core from ip/ (non-overlapping mux, w=2 charge switches) and a 2 ns maximum step, osc_ptat and osc_con stopped after 3 to 20 µs at tt. At a swap the latch settled at an intermediate level (n2 near 0.8 V, ga near 1.2 V), both capacitors were held in reset, and VOSC floated. The same deck with a 0.5 ns maximum step ran through 20 µs at tt, ss and ff, and osc_core alone with V_C held at 1.0 V ran at 2 ns.

The ota bench and our scratch runs use a 0.5 ns maximum step with gear integration. Whether the stall is only numerical has not been settled.
