# OSC-CON period-to-period variation

After settling, OSC-CON's period was seen to vary by 0.2 to 0.3% from one period to the next at tt, and IREF_C dipped from 0.49 V to 0.34 V at every OSC-CON reset. We ran tfc_analog at tt and 37 °C from PD release for 30 µs at a 0.5 ns step, once as it stood, once with OSC-PTAT held in power-down, and once with a capacitor on each target node. Periods were taken from 15 to 30 µs.

| Run | OSC-CON periods, pk-pk | vtgt over a period | IREF_C over a period |
|---|---|---|---|
| both oscillators | 0.262% (1229.1 to 1237.4 ns) | 0.283 to 0.538 V, mean 0.5006 V | 0.353 to 0.530 V, mean 0.5073 V |
| OSC-PTAT in power-down | 0.238% | held at VREF | 0.353 to 0.530 V, mean 0.5073 V |
| both, 2 pF on vtgt and IREF_C | 0.308% | 0.492 to 0.508 V, mean 0.5002 V | 0.499 to 0.515 V, mean 0.5081 V |

The spread does not change with OSC-PTAT stopped, so it is not coupling through pcas, VREF or VDD. The periods fall steadily from 1237 to 1229.5 ns over the span, so most of the figure is the loop still settling, and the half periods that remain move in steps of about 0.5 ns, the maximum step. Near lock at a 0.1 ns step the pk-pk spread over 8 to 16 µs is 0.010% for OSC-CON and 0.027% for OSC-PTAT (step study in the note on the time step).

The dips are a circuit effect of their own. The ramp's fall at each swap reaches the target node through the OTA input pair, and the node's only path is its resistor. They also move the mean of the target, by 0.8 mV (0.16%) on IREF_C and 0.4 mV on vtgt, an amount that follows frequency and temperature. A cap_mim_m3_1 of w = l = 31 µm (about 2 pF) on each target node, in the TARGET sections of osc_ptat and osc_con, held them to ±8 mV. The time constants are 0.8 µs on vtgt and 0.5 µs on IREF_C, which start-up and wake must absorb.

The fixes kept are the near-lock start of the steady-state benches and the 1 ns step with trtol=1. The two capacitors were taken out again, see below and the note on the trim error at ff.

The capacitors cost wake time. At ss with the 1 ns step, wake rose from 20.42 µs without them to 22.41 µs with them (`signoff sim ... wake --corner ss` on a copy of each). In power-down vtgt floats to VREF, so after release the 2 pF must fall 0.7 V through the divider before OSC-PTAT's target is right. A smaller capacitor, or a divider that holds vtgt near 0.5 V in power-down, would give part of that back. The period spread after settling fell with them, from 0.035% to 0.027% (OSC-PTAT) and from 0.046% to 0.029% (OSC-CON) at ss.
