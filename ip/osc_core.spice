.subckt osc_core VDD VSS PD PDB IB ICHG VC VOSC CLK

* TIMING CAPACITORS
xca1 ca VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.216 pF unit, four per side; with the drawn wiring each side is near 1 pF
xca2 ca VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.216 pF unit
xca3 ca VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.216 pF unit
xca4 ca VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.216 pF unit
xcb1 cb VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.216 pF unit
xcb2 cb VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.216 pF unit
xcb3 cb VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.216 pF unit
xcb4 cb VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.216 pF unit

* CHARGE STEERING
* ga (gb) is high while its side is not ramping. The reset switches have lines
* of their own (ra, rb).
xmsa ca ga ICHG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 mV drop at a 1.19 V peak at ss, so ICHG stays near 1.2 V
xmsb cb gb ICHG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmsa

* RESET SWITCHES
xmra ca ra VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.5 cuts off leakage at 85 C, still under 20 ns reset at ss
xmrb cb rb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmra

* COMPARATORS
xcmpa VDD VSS PD PDB IB ca VC qa vaf_comp
xcmpb VDD VSS PD PDB IB cb VC qb vaf_comp

* LATCH INPUT INVERTERS
xmiap san qa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmian san qa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmibp sbn qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmibn sbn qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* NAND SR LATCH
* PDB is a third input on the A side, so power-down presets n1 high
* (A in reset, B next to ramp, CLK low).
xml1p1 n1 san VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml1p2 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml1p3 n1 PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml1n1 n1 san l1x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml1n2 l1x n2 l1y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml1n3 l1y PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml2p1 n2 sbn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml2p2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml2n1 n2 sbn l2x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xml2n2 l2x n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* LATCH OUTPUT INVERTERS
xmo1p n1b n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmo1n n1b n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmo2p n2b n2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmo2n n2b n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SWITCH GATE DRIVERS
* NAND with PDB, so both sides are held in reset during power-down
xmgap1 ga n1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates
xmgap2 ga PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmgap1
xmgan1 ga n1b gax VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, as one 0.42 device
xmgan2 gax PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmgan1
xmgbp1 gb n2b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A
xmgbp2 gb PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A
xmgbn1 gb n2b gbx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A
xmgbn2 gbx PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A

* RESET GATE DRIVERS
* Each reset line follows the latch node that changes last when its own side
* trips, so a capacitor is discharged only after the latch has regenerated.
* Driven from the first node, the reset ended the comparator's set pulse
* before the latch had flipped, and the latch hung for several ns.
xmrap1 ra n2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one reset gate
xmrap2 ra PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmrap1
xmran1 ra n2 rax VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, as one 0.42 device
xmran2 rax PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmran1
xmrbp1 rb n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A
xmrbp2 rb PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A
xmrbn1 rb n1 rbx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A
xmrbn2 rbx PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A

* MUX NON-OVERLAP
* Each side's enable waits for the other side's NMOS gate to fall, so the
* two transmission gates never conduct together. An overlap at the swap
* pours charge from the capacitor at its peak into the fresh one.
xmnap1 xa ga nax VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, as one 0.42 device
xmnap2 nax eb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmnap1
xmnan1 xa ga VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmnan2 xa eb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmnbp1 xb gb nbx VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A
xmnbp2 nbx ea VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to side A
xmnbn1 xb gb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to side A
xmnbn2 xb ea VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to side A
xmeap1 ean xa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmean1 ean xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmeap2 ea ean VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmean2 ea ean VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmebp1 ebn xb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmebn1 ebn xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmebp2 eb ebn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmebn2 eb ebn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* RAMP MUX
* The PMOS halves are lvt, because with standard devices both halves are
* nearly off from 0.75 to 0.95 V at ss, 0 C and 1.62 V, near the top of
* OSC-PTAT's ramp (240 kOhm at 0.85 V). The lvt PMOS keeps each gate below
* 8.1 kOhm there. The NMOS halves stay standard, because lvt ones would leak
* 0.3 to 1.1 nA from VOSC into the reset side at ff, 85 C.
xmxan ca ea VOSC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the low half of the ramp
xmxap ca ean VOSC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt minimum length; carries the top of the ramp
xmxbn cb eb VOSC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to side A
xmxbp cb ebn VOSC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to side A

* CLOCK BUFFER
xmc1p ck1 n1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmc1n ck1 n1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmc2p CLK ck1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buf_1 input and 10 fF of wire
xmc2n CLK ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buf_1 input and 10 fF of wire

* POWER-DOWN CLAMPS
xmpv VOSC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, low leakage onto the active ramp
xmpi ICHG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, low leakage from ICHG
.ends osc_core
