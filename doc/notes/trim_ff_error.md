# Trim error at ff with capacitors on the target nodes

With trim started near lock, judged settled on the slow states and run at the 1 ns step with trtol=1, `signoff sim ... trim --corner ff --samples 0` gave error_max_c = 0.936 °C with a 2 pF cap_mim_m3_1 on vtgt and on IREF_C, and 0.740 °C on a copy without them (0.74 °C in the last whole sign-off run, PD release, 0.5 ns step). Both runs settled every point (by 17.3 and 18.9 µs) with no false edge.

The capacitors also added 2.0 µs of wake at ss (note on OSC-CON's period spread), so they were taken out again. The dips on the target nodes stay, and their shift of the target mean (0.16% on IREF_C) is part of the trimmed error that the design already shows.
