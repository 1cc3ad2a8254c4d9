# PTAT start-up sense at high R, 0 °C and 1.98 V

With high R the PTAT current is lower, and at 0 °C and 1.98 V the PD-gated pull-up on sn delivers the most. XSD, which copies nb, then no longer holds sn low while the loop runs, so the start-up injectors keep acting on pn, pcas and vcas. Operating points of ptat_gen alone (plain ngspice, charge outputs held at 1.0 V, IREF_C into nine R0 units) show it:

| Devices, R and C, VDD, temperature | sn | Loop current over design | IREF_C over loop current |
|---|---|---|---|
| ff, low, 1.98 V, 0 °C (the ff corner's process and R) | 0.10 V | 1.012 | 1.0031 |
| ff, nominal, 1.98 V, 0 °C | 0.51 V | 1.027 | 1.0140 |
| ff, high, 1.98 V, 0 °C | 0.60 V | 1.100 | 1.0689 |
| tt, high, 1.98 V, 0 °C | 0.46 V | 1.015 | 1.0055 |
| ff, high, 1.98 V, 85 °C (the crossing) | 0.09 V | 1.016 | 1.0031 |

None of the benches' corners or crossings sits at these points, so CI does not see it. A transient of ptat_gen alone at ff, nominal R and C, 1.98 V, 0 °C settles to the same values.

XSD at w=3 l=2 (twice the present width) keeps sn below 40 mV at every point above and restores 1.013 and 1.0036 at ff, high R and C. It also delays the start-up at ss: in the same transient the release settled to 1% in 10.3 µs against 9.3 µs, and w=2 gave 10.5 µs. The startup bench reads 9.92 µs at ss against a 10 µs limit, so the wider XSD is not in the design. A weaker pull-up, or a sense that compares nb against a current that scales with the loop's, are the fixes left.
