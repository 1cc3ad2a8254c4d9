# The 0 °C trim run at ss did not lock within 40 µs

After the PTAT mirror units became w=32 l=8 (note: PTAT mirror copy error at ff and 85 °C), the first whole sign-off run refused the trim bench at ss: at 0 °C the period-by-period ratio still spread 0.274% over the last 20 µs of the 40 µs run, against the bench's lock limit of 0.2%. The same run locked at tt and ff, and at ss with the first-cut l=4 units.

A plain ngspice run of the ss trim deck at 0 °C, with V_C of both oscillators, IREF_C·R_C and the PTAT nodes saved and averaged over each clock period, showed the cause. The PTAT current overshoots to 2.8 times its final value about 0.5 µs after PD release and returns with a time constant near 1.7 µs. While it is high, OSC-CON's target IREF_C·R_C rises to 0.97 V (0.447 V settled), and its integrator drives V_C up to 1.14 V. V_C then falls to its lock value of 0.733 V with a time constant near 3 µs, and at 20 µs it is still about 2 mV high, which is 0.2% in OSC-CON's frequency. OSC-PTAT's V_C settles by 12 µs.

| Attempt | Change | 0 °C spread, last 20 µs at ss | Other effects |
|---|---|---|---|
| 1 | Cc of vaf_ota as six 0.3 pF units, one holding VREF in power-down, so that OUT lands near 0.2 V above the second stage's VGS rather than 0.4 V | 0.257%, refused | wake at ss 20.9 µs (20.4 before); V_C of OSC-CON still rose to 1.14 V, because the overshoot of IREF_C, not the landing point, sets its start |
| 2 | bias-only mirror units (IB_P, IB_C, the pcas sink, vcas) w=8 l=2 instead of w=32 l=8, which takes a third of the gate area off pn | 0.159%, locked; error after trim at ss 0.76 °C | start-up of ptat_gen alone at ss 6.2 µs (8.9 before); wake at ss 18.8 µs; dropped, see below |
| 3 | attempt 2 with attempt 1 | 0.167%, locked; 0.69 °C | wake at ss 19.0 µs |

A weaker start-up injector on pn (w=0.42 instead of w=1) cut the overshoot to 1.6 times but let the current undershoot to 0.4 to 0.9 of its final value at some corners and did not settle sooner, so it was not taken. The spread figures of the table are computed from the bench's own waveforms with the bench's period-ratio code; the trim, wake and start-up figures come from `signoff sim` at ss.

Attempt 2 was then run through the whole sign-off (`.ci/run` on a clean clone). The ss trim run locked (0.76 °C after trim), but two other items failed that had passed before:

- wake at ff read 87.9 µs, the run's length: 85.3 µs after release CLK_CON fell and rose again 6 ns later, so one OSC-CON period was split into 480 and 919 ns, and the ratio did not stay within 0.2%. The bench writes only the clocks, so the cause (a latch race as in the note on the latch reset race, or the integration) is not known yet.
- trim_error_mismatch: at 37 °C, mismatch sample 7 was refused as not locked, with period ratios spreading 0.218% over the last 20 µs. Its OSC-CON periods varied from 1200.4 to 1208.3 ns after 10 µs with no trend, so the spread is period-to-period variation, not settling.

Both are worse faults than the one attempt 2 fixes, so the design went back to w=32 l=8 for every mirror unit, and the ss trim run stays refused as not locked. signoff/pending lists trim_error and ratio_apart at ss with this note as the reason. The margin of the lock test against the oscillators' own period-to-period variation (0.12% at ss, 0.22% in one mismatch sample at tt) is the first thing to look at next, together with a start-up that does not overshoot.

## After the second-pass start-up

With the start-up that moves pn, pcas and vcas only towards their points (note: PTAT start-up overshoot and slow settling), the PTAT current no longer overshoots and V_C of both oscillators stays below its preset. A plain ngspice run of the ss trim deck cut to its 0 °C point locked: the period ratios spread 0.190% over the last 20 µs (limit 0.2%), and the ratio was 1.11176. The margin is thin, because the ratio is still 0.47% low at 18 µs and 0.16% low at 21 µs while OSC-PTAT recovers from its start.
