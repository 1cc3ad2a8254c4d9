# V_C step at power-down release

With n1 clamped to VSS and OUT held at VREF, Cc held 1.2 V in power-down. At release n1 must rise to the second-stage VGS (about 0.65 V), and through Cc it pushed V_C to the rail. The ramp could not reach 1.8 V, so the oscillator waited until the integrator slewed back down. We then shorted Cc in power-down instead. V_C landed at the second-stage VGS or below, 0.25 to 0.45 V while pbias was still settling, below the comparators' range, and both oscillators stalled at tt in that run (2 ns maximum step).

Cc is now three equal units. Two are shorted and one is held between VREF and VSS in power-down, and all three join n1 at release. Cc starts near 0.4 V, and V_C lands at 1.05 to 1.1 V at tt and then settles to about 0.82 V without leaving the comparator range. The PMOS mirror units were also cut to w=1 l=2 so that pbias settles within about 0.1 µs.
