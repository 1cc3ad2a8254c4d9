# Trim sample refused on a kick in the voltage across R0

The first whole CI run of the second pass refused mismatch sample 4 of trim at tt: at 85 °C the voltage across R0, sampled at each OSC-CON rising edge, still implied 0.0072% of ratio drift at the end of the 30 µs run against 0.005%. Its last samples jumped by 10 to 20 µV from one period to the next instead of trending.

Every OSC-PTAT swap kicks the PTAT loop for a few nanoseconds. The two clocks run at a ratio near 1.46 at 85 °C, so the swap slides slowly across OSC-CON's edge, and an edge sample caught the kick at a phase that changed from period to period. That reads as drift although the loop had settled.

The voltage across R0 is now averaged over each OSC-CON period before the drift fit, while V_C of both loops stays sampled at its own clock's edge. Over the 55 trim points of that run the period means implied at most 0.0001% over the last ten windows, against up to 0.0072% for the edge samples, and the post script gave sample 4 a trimmed error of 0.73 °C from the same waveforms. A test holds a kick that grows on the sampling edge, which the edge sample refuses and the period mean passes, and a slow drift, which the period mean still refuses.
