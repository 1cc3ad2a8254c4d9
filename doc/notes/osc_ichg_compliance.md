# ICHG compliance of the charge switches

With charge switches of pfet_01v8 w=0.42 l=0.15, the ICHG node reached 1.22 V at ss, 1.62 V and 0 °C when VC was held at 1.15 V. The mirror in ptat_gen is specified only up to 1.2 V. The node sits one VSG above the capacitor at the start of a ramp and one switch drop above it at the peak.

We widened both switches, first to w=1 and then to w=2. The switch drop at the peak is now 12 mV. The same open-loop case still reaches 1.204 V, because the slower comparator lets the ramp overshoot VC to 1.192 V. In the closed loop the ramp peak is set by the ramp average and not by VC, and ICHG stays below 1.04 V at every corner with a 0.5 V target. A ramp peak of 1.18 V, which OSC-CON can reach at 85 °C, keeps ICHG at about 1.19 V.
