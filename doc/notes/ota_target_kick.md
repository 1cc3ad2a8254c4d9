# Target node kick

The INN device's source follows the ramp, and the reset step at every swap couples through the pair into INP. With a bare pair the kick pulled vtgt (about 380 kΩ from the divider) to 0 V for about 100 ns each half period. The degeneration resistors cut it to a dip of about 0.25 V.

We tried a MIM capacitor on vtgt (0.5 pF and 1 pF). The VOSC average moved by only about 0.2 mV, while vtgt settled more slowly from its power-down level, so we left it out. The kick has zero average charge, and the remaining error is listed in the OTA note.
