# Ramp mux at low supply

The trim bench at ss with low R and C, 1.62 V and osc_core extracted (`signoff sim corners/crossings.toml trim --corner ss_cold_low_rc --at vdd=1.62,1.8`, commit 98877d5) gave no figure at 1.62 V, because the 85 °C point settled for only 4 OSC-CON periods against the 6 the judge needs. Taking those 4 periods, the errors after the trim were +2.18, +1.89 and +0.70 °C at 20, 37 and 60 °C, against 1.5 °C. At 1.8 V the same run trimmed to 0.52 °C, with a 0 °C ratio of 1.1191 against 1.1026 at 1.62 V. CI never ran trim there, because its ss corner has high R and C.

The mux transmission gates (nfet_01v8 and pfet_01v8, w=1 l=0.15) were both nearly off from 0.75 to 0.95 V with ss devices at 0 °C and 1.62 V. A DC sweep of one gate gave 237 kΩ at 0.85 V. Low R and C make both ramps about 1.7 times steeper than at the ss corner, so VOSC fell behind the top of OSC-PTAT's ramp. Over the top fifth of the ramp it stood 22 mV below it at 1.62 V and 3 mV above it at 1.8 V, in a run of both oscillators on ideal currents. The integrator holds VOSC's average, not the ramp's, at the target, so OSC-PTAT ran 1.3% slower at 0 °C than at 1.8 V.

We made the PMOS halves pfet_01v8_lvt w=4 l=0.35 and the NMOS halves nfet_01v8 w=2, with the layout redrawn by its script (DRC, LVS and the crossed_capacitor_unit fault still pass). The gate now stays below 8.1 kΩ over 0 to 1.25 V there. An lvt NMOS was left out, because with VGS = 0 it leaks 0.27 nA at 0.5 V and 1.1 nA at 1.2 V at ff, 1.98 V, 85 °C, against 0.03 and 0.06 nA for the standard w=2 one.

| Trim at ss, low R and C, osc_core extracted | ratio at 0 °C | error_max_c |
|---|---|---|
| before, 1.62 V | 1.1026 | no figure (2.18 °C with 4 settled periods) |
| before, 1.8 V | 1.1191 | 0.52 °C |
| after, 1.62 V | 1.1188 | 0.36 °C |
| after, 1.8 V | 1.1207 | 0.68 °C |

At the CI corners the change also lowered the trimmed error, to 0.50 °C at tt, 0.54 °C at ss and 1.13 °C at ff in the `.ci/run` of commit 347c826, from 0.58, 1.04 and 1.24 °C in that of a36ceba.

We ran both oscillators on ideal currents and ideal targets (plain ngspice, ss with low R and C, osc_core extracted) at 1.62 and 1.8 V for each gate size. OSC-PTAT runs faster at 1.62 V by an amount that grows with the gate, so the sizes trade the 0 °C end against the 85 °C end:

| Mux gate, NMOS and lvt PMOS width | ratio, 1.62 V against 1.8 V, 0 °C | same, 85 °C |
|---|---|---|
| before (standard PMOS, w=1 and 1) | −1.41% | +1.21% |
| w=1 and 1 | −0.33% | +1.34% |
| w=2 and 2 | −0.18% | +1.51% |
| w=2 and 4 (chosen) | −0.09% | +1.65% |

At 85 °C OSC-CON runs 0.7 to 0.8% slower at 1.62 V with every gate, and its VOSC average sits 11 to 14 mV higher on the same ideal target, so about half of the 85 °C term is the integrator's lock error at the top of OSC-CON's ramp (1.14 V). In the trim bench the ratio at 85 °C is 0.87% higher at 1.62 V than at 1.8 V (0.51% before), so a part trimmed at 1.8 V reads 3.2 °C high at 85 °C on 1.62 V. No row of the specification covers that case, and it is listed in signoff/pending. The taller devices also push the rows apart and add 3.5 fF of wiring to each comparator, about 2 ns of comparator delay at 0.50 V.
