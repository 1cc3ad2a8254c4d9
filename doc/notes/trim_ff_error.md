# Trim error at ff after the near-lock start

With trim and supply started near lock, judged settled on the slow states and run at the 1 ns step with trtol=1, `signoff sim ... trim --corner ff --samples 0` gave error_max_c = 0.936 °C, against 0.74 °C in the last whole sign-off run (PD release, 0.5 ns step, ratio over the last 20 µs, no target capacitors). tt gave 0.313 °C (0.32 °C before) and ss 0.797 °C, where the 0 °C point had not locked before. Every ff point settled by 17.3 µs with a worst implied residual of 0.0049%, and no false edge was found at any temperature.

Three things changed at once: the integration step (the 0.5 ns step is 0.038% off a 0.1 ns reference at tt, 37 °C), the settled span over which the ratio is averaged, and the 2 pF capacitors on vtgt and IREF_C. A run of the same deck without the capacitors is listed below when it is done; the step's share at ff has not been measured.
