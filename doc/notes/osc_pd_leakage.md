# Power-down current of osc_core

The first osc_core drew 130 nA from VDD in power-down at ff, 1.98 V and 85 °C, against the 40 nA budget of a whole oscillator. Almost all of it was subthreshold leakage through minimum-length pfet_01v8 devices that are off with VGS = 0 and the full supply across them (latch, latch output inverters, mux gate drivers, clock buffer and the comparator output inverters). One such device of w=0.42 leaks about 3.7 nA there, against 24 pA for pfet_01v8_hvt and 15 pA for nfet_01v8.

We moved every logic PMOS to pfet_01v8_hvt. The charge switches and the mux PMOS stay pfet_01v8, because in power-down they have no voltage across them. The core now draws 0.85 nA in power-down at the same corner.
