# Oscillator frequency on the extracted core

The first wake run with the extracted core (tt, 27 °C) settled at 0.880 MHz for OSC-PTAT and 0.716 MHz for OSC-CON, against 1.001 MHz and 0.816 MHz on the schematic, a drop of 12%. The schematic carried 5 fF of estimated wiring on each timing node. The extraction put about 100 fF on ca and on cb and 22 fF on VOSC, which is connected to the active ramp. About 39 fF of each timing node is metal4 to metal3 capacitance that Magic reports under the plates of the MIM units, in addition to the devices themselves. The rest is the metal5 strips and metal4 lines of the array and the coupling between ca and cb.

We cut the MIM units from 11 µm to 10.2 µm (0.216 pF each), so that each side with its wiring stays near the planned 1 pF. The extracted wake run at tt then settled at 1.017 MHz and 0.827 MHz. The ratio of the two frequencies moved by less than 0.2% between the schematic and the extracted runs, because both oscillators use the same core.
