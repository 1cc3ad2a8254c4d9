# The R0 fault left code_step without a value

With R0 drawn at twice its length (tests/faults/r0_double_length.patch) the unit current halves, and OSC-CON's target IREF_C·R_C falls to about 0.23 V at 0 °C. Its comparators have no input range there, so OSC-CON gives one rising edge in the block bench at 0 °C. The first model bench treated that like any garbled clock and exited with an error. The whole sign-off run of commit 28e0bb9 then refused the fault as not caught, because code_step had no value to go from pass to fail.

A stopped oscillator is a measured outcome, not a failed simulation. The block measurement now raises its own error for a clock with no whole period, and the bench prints `stopped_oscillators = 1` and `code_step_c = 85`, since conversions there give no code and one code spans the range. Agreement and conversion time are not printed, so their rows fail too. A clock that runs but is garbled still ends the bench with an error. The fault was caught at tt, ss and ff in the CI of commit a36ceba.
