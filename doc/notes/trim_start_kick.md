# Trim points missed lock after a start from the first probe

The first version of the shorter trim deck ran a three-period probe from the design-equation start, took the geometric limit of its first three V_C samples as the lock value, and restarted from there. At tt the 0 and 20 °C points settled from the first sample, but at 37, 60 and 85 °C OSC-PTAT's V_C only settled 5.9 to 8.5 µs into a 14.5 µs run, and two points were refused with 4 and 5 settled OSC-CON periods. At ff, 0 °C settled at 4.4 µs with 1.3 periods to spare.

Two causes were found in the samples (`signoff sim signoff/ikawaketherm.toml trim --corner tt --samples 0 -j 1`, and the same at ff):

- The restart does not move the first sample by the full move of the start. The first sample moved by 0.85 to 0.95 times the move at ss and tt, so a 12 mV correction left 0.6 to 1.9 mV.
- With B started at its target, the half ramp before the first edge kicked that sample 0.3 to 1.1 mV off the geometric decay of the later ones, for instance −0.19, −0.69, −0.38 mV at ff, 20 °C. One such sample fails the first drift window, so the settled span starts half a window later.

The deck now starts A 30 mV below V_C with B in reset, so that A trips at once and the first rising edge follows a full ramp of B. The samples then fall off geometrically from the first one. A second probe from the corrected start measures the gain, and its own limit gives the final start. The decay and the gain are learned only from moves above 2 mV, because a 0.7 mV move gave a decay of 0.71 where the settled run showed 0.54.

The operating point also had to change. With the ramp held at 0.5 V, OSC-CON's OTA pair was 0.11 V off balance at 0 °C and its first-period kick differed from the other points by 20 mV, so a carried offset did not transfer. The ramp is now held at the target found by a first operating point. A `reset` in .control takes the temperature back to the deck's 27 °C, so `option temp` follows every reset, which the first try missed.

With the two probes the settling runs started within 0.3 mV of lock, but runs of 10 OSC-CON periods and at least 12 µs still refused two points: 60 °C at tt settled 5.0 µs in and 20 °C at ff 7.0 µs in, leaving 5 periods. Their V_C samples moved by 0.1 to 0.2 mV over the first four periods and then held, a slow part that the probes' three samples do not show. The settling run now lasts at least 14 µs, which keeps 6 periods after a span that starts 7 µs in.

The first whole CI run of the probe deck (clean clone of commit 53b39e7, with the new start-up sense of ptat_gen) refused the ss run at 37 °C: OSC-CON's V_C crept 0.35 mV over the run, its first drift window implied 0.0069%, and the settled span began 8.4 µs (5.6 periods) into a 10-period run, leaving 4.5 periods. Every other point of that run settled within 2.4 µs or 5.3 µs. The settling run now lasts 14 OSC-CON periods (at least 14 µs), which leaves room for two more failed windows at ss.
