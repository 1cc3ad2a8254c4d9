# The 0 °C trim run at tt did not lock on the extracted core

The first trim run at tt with osc_core extracted (`signoff sim signoff/ikawaketherm.toml trim --corner tt --samples 0`, 10.2 µm capacitor units, the array still below the comparators) was refused at 0 °C as not locked. The period ratios spread 0.205% over the last 20 µs of the 40 µs run, against the bench's limit of 0.2%. The schematic run of the same bench had locked at tt.

The cause has not been established. The run is the same slow settling after PD release that the note on the ss trim lock describes, now just past the limit at tt. The points that did run settled at these frequencies over their last 20 µs (computed from the bench's waveforms, not figures of the bench):

| Point | f_ptat | f_con | Ratio |
|---|---|---|---|
| 0 °C | 0.933 MHz | 0.832 MHz | 1.1213 |
| 37 °C | 1.048 MHz | 0.826 MHz | 1.2689 |
| 85 °C | 1.193 MHz | 0.816 MHz | 1.4611 |

No fix was made in the layout. The start-up work on ptat_gen, which removes the overshoot behind the slow settling, is expected to cover this case.
