# PTAT power-down current

The first power-down current at ff, 85 °C was 46 nA against a 30 nA budget. The PD inverter that makes pdb used l=0.15 devices, and its off PMOS leaked 37 nA. With l=0.5 in that inverter the block draws 8.5 nA at ff, 85 °C, measured at the end of a 20 µs transient with PD held high. About 1.3 nA leaks from each output into its load.
