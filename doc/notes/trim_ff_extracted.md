# Trim error at ff on the extracted core

The CI run of 2e7296f gave error_max_c = 1.24 °C at ff with osc_core extracted, against 0.74 °C recorded for its schematic. The 0.74 °C figure dates from commit be1bf26 and earlier, before the layout pass and before the trim bench moved to near-lock starts. We reran the trim bench at ff on the schematic of osc_core to see which change moved it.

| Run (trim at ff) | osc_core | Trim bench and measuring code | error_max_c | Errors at 20, 37, 60 °C |
|---|---|---|---|---|
| CI of 2e7296f | extracted | present | 1.236 °C | −0.49, −1.05, −1.24 °C |
| `signoff sim ... trim --corner ff --schematic` | schematic, 10.2 µm units | present | 1.149 °C | −0.37, −0.92, −1.15 °C |
| same, on a copy | schematic of be1bf26 (11 µm units, estimated wire loads) | present | 1.158 °C | −0.44, −0.97, −1.16 °C |
| same, on a copy | present schematic with 11 µm units | present | 1.169 °C | −0.46, −0.98, −1.17 °C |
| same, on a copy | present schematic | of be1bf26 (PD release, 0.5 ns, 40 µs) | 1.155 °C | −0.38, −0.90, −1.16 °C |
| same, on an export of the whole tree of be1bf26 | schematic of be1bf26 | of be1bf26 | 1.173 °C | −0.45, −0.98, −1.17 °C |

The drawn core adds about 0.09 °C. Every schematic run reads 1.15 to 1.17 °C, including the whole tree of be1bf26, so the 0.74 °C figure could not be reproduced with the present tools and kit, and it is not the schematic figure of the present design. The error is largest at 60 °C in every run, and the layout does not set it. We propose to take 1.15 °C as the schematic figure at ff and to look for the curvature outside osc_core (the PTAT copy at ff, 85 °C is the first suspect). We did not run the trim bench at ff on commit 3e45ee7, where 0.742 °C was recorded.

The ota bench, which runs both oscillators on ideal PTAT currents with their own vaf_ota, agrees. At ff its ratio at 37 °C deviates from the line through 0 and 85 °C by the same amount on the extracted core and on the schematic, within 0.07 °C (`signoff sim signoff/ikawaketherm.toml ota --corner ff --at temp=T`, with and without `--schematic`, T = 0, 37, 85). The effective loop delay, taken as (2·target − V_C)/slope with 1 pF on the extracted core and 0.864 pF on the schematic, is 30 to 45 ns longer on the extracted core for both oscillators.
