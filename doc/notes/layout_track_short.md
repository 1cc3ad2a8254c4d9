# Latch nodes shorted in the first layout

The first extraction of the drawn core failed LVS with n1 and n2 merged into one net, and with one latch PMOS fewer than the schematic after parallel devices were merged. The layout script packs the metal2 tracks of each channel so that a net and its side-B partner share one track, which keeps the two sides' wiring alike. The latch nodes are listed as partners too, but unlike the other pairs both of them run across the centre, so their spans overlapped and the shared track joined them.

A pair now shares a track only when its two spans are at least 1 um apart. Every other net keeps its own track, and the extraction matches with 110 devices and 9 ports.
