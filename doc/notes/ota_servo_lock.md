# OTA servo left OSC-CON off lock at the crossings

At three crossings of the specification's ranges the ota bench printed no pm_deg. Its DC servo held OSC-CON's copy of vaf_ota at 0.519 V against a locked V_C of 0.542 V at ss, 0 °C, low R and C, at 1.029 V against 1.008 V at ff, 85 °C, 1.62 V, and at 1.211 V against 1.155 V at ff, 85 °C, 1.98 V, high R and C. All three are beyond the bench's 20 mV lock window.

The servo is proportional, with a slope of 3 V/V, and INN was set from the ideal target 9·(kT/q)·ln 8. The copy's INP sits on a copy of R_C fed with the design current, so with low or high R, and hot, it lies 10 to 26% away from that ideal value. The servo needed 68 mV of correction at the low-R crossing and 0.15 V at the high-R one, and at 3 V/V that left OUT 23 and 56 mV off target.

We now set INN's base from the bench itself. The first operating point starts from INP averaged over the lock window, and a second one moves the base onto the INN voltage that the first one found, so the servo only carries the OTA's residual error. OUT now lands within 0.1 mV of the locked V_C at every corner and crossing.

The same change moved the lock run to the oscillator benches' settings. Both oscillators start near lock, as in the trim bench, and run 12 µs at a 1 ns maximum step with trtol=1, and V_C is averaged over the last three periods of each clock. The operating point needs both oscillators powered down, because with their latches live neither gmin nor source stepping converged. The table compares the new bench with the old one (22 µs at 0.5 ns with gear), both with osc_core extracted. The old figures at tt, ss and ff come from the CI run of 2e7296f, and those at the crossings from `make corners` (doc/crossings.rst) and our own reruns. The new figures come from `signoff sim signoff/ikawaketherm.toml ota --corner CORNER --samples 0 -j 1`, with corners/crossings.toml for the crossings. The old CPU was measured on a more loaded machine at the crossings.

| Corner | pm_ptat_deg before | now | pm_con_deg before | now | CPU before | now |
|---|---|---|---|---|---|---|
| tt | 65.468 | 65.468 | 63.050 | 63.051 | 136 s | 45 s |
| ss | 65.098 | 65.118 | 62.673 | 62.710 | 131 s | 40 s |
| ff | 67.618 | 67.614 | 64.096 | 64.091 | 155 s | 59 s |
| ff, 85 °C, 1.62 V | 69.657 | 69.658 | none | 63.842 | 148 s | 46 s |
| ss, 0 °C, low R and C | 60.827 | 60.821 | none | 63.251 | 124 s | 50 s |
| ff, 85 °C, 1.98 V, high R and C | 71.197 | 71.207 | none | 63.429 | 122 s | 53 s |
| ss, 85 °C, 1.62 V | 67.630 | 67.631 | 62.762 | 62.778 | 169 s | 53 s |

At ss, low R and C, OSC-CON starts 52 mV above its lock point, because its effective loop delay there is near 144 ns against the 76 ns of the start estimate. Its V_C is within 1.5 mV of the 22 µs value by the lock window.
