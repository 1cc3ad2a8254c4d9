# The 0 °C trim run at ss did not lock within 40 µs

After the PTAT mirror units became w=32 l=8 (note: PTAT mirror copy error at ff and 85 °C), the first whole sign-off run refused the trim bench at ss: at 0 °C the period-by-period ratio still spread 0.274% over the last 20 µs of the 40 µs run, against the bench's lock limit of 0.2%. The same run locked at tt and ff, and at ss with the first-cut l=4 units.

A plain ngspice run of the ss trim deck at 0 °C, with V_C of both oscillators, IREF_C·R_C and the PTAT nodes saved and averaged over each clock period, showed the cause. The PTAT current overshoots to 2.8 times its final value about 0.5 µs after PD release and returns with a time constant near 1.7 µs. While it is high, OSC-CON's target IREF_C·R_C rises to 0.97 V (0.447 V settled), and its integrator drives V_C up to 1.14 V. V_C then falls to its lock value of 0.733 V with a time constant near 3 µs, and at 20 µs it is still about 2 mV high, which is 0.2% in OSC-CON's frequency. OSC-PTAT's V_C settles by 12 µs.

| Attempt | Change | 0 °C spread, last 20 µs at ss | Other effects |
|---|---|---|---|
| 1 | Cc of vaf_ota as six 0.3 pF units, one holding VREF in power-down, so that OUT lands near 0.2 V above the second stage's VGS rather than 0.4 V | 0.257%, refused | wake at ss 20.9 µs (20.4 before); V_C of OSC-CON still rose to 1.14 V, because the overshoot of IREF_C, not the landing point, sets its start |
| 2 | bias-only mirror units (IB_P, IB_C, the pcas sink, vcas) w=8 l=2 instead of w=32 l=8, which takes a third of the gate area off pn | 0.159%, locked; error after trim at ss 0.76 °C | start-up of ptat_gen alone at ss 6.2 µs (8.9 before); wake at ss 18.8 µs |
| 3 | attempt 2 with attempt 1 | 0.167%, locked; 0.69 °C | wake at ss 19.0 µs |

A weaker start-up injector on pn (w=0.42 instead of w=1) cut the overshoot to 1.6 times but let the current undershoot to 0.4 to 0.9 of its final value at some corners and did not settle sooner, so it was not taken. Attempt 2 is in the design and attempt 1 was dropped: it did not help. The spread figures are computed from the bench's own waveforms with the bench's period-ratio code; the trim, wake and start-up figures come from `signoff sim` at ss.

The margin is small: a settled run at ss shows a period-ratio spread near 0.12% from the oscillators' own period noise, so the tail of the start-up has about 0.08% left. Lowering the PTAT start-up overshoot without an undershoot is the next fix if it grows.
