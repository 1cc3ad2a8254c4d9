# Comparator delay at a 0.55 V common mode

The first vaf_comp had an nfet_01v8_lvt pair of w=2 l=0.5 and PMOS loads of w=1 l=0.5. At ss, 1.62 V and 0 °C its delay was 34.5 ns at a 0.55 V common mode, against 10 to 24 ns elsewhere. The pair needed about 0.5 V of VGS there, which left the tail source at 52 mV and the tail mirror deep in triode, so the tail carried well under its design current.

We raised the pair to w=4 l=0.25 for a lower VGS and cut the load and gain-stage PMOS to l=0.35 to reduce the stage-1 capacitance. The delay at 0.55 V fell to 25.6 ns. A wider pair (w=6 or 8) was slower again because of its own capacitance.
