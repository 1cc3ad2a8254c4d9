# Comparator pulse at power-down release

In the first vaf_comp, INP drove the diode side of the mirror and every stage-1 node was clamped to VDD in power-down. For o1 that level belongs to INP > INN. At release the sink on o2 turned on before the tail had pulled o1 down, so both comparators of osc_core pulsed OUT high for a few nanoseconds. Both latch inputs were then asserted at once, and the latch state after release depended on which pulse ended first.

We swapped the pair so that INP drives the output side. o1 now sits at VDD whenever INP < INN, which matches the clamp, and o2 is clamped to VSS. An extra inverter restores the output polarity. The pulse is gone (OUT stays below 2 µV through release at ss). The worst delay at ss, 1.62 V and 0 °C rose from 26.2 ns to 29.1 ns, because o1 now has to fall from VDD.
