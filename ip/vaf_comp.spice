.subckt vaf_comp VDD VSS PD PDB IB INP INN OUT

* INPUT PAIR
xm1 dn INN ts VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 16 keeps VGS low for the 0.55 V common mode
xm2 o1 INP ts VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm1

* MIRROR LOAD
xm3 dn dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gate area for a fast mirror pole
xm4 o1 dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xm3

* TAIL
xmt0 ts PDB tc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down cut, under 1 mV drop
xmt1 tc IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the IB diode length gives I/2

* GAIN STAGE
xm5 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice xm4, carries I/2 at balance
xm6 o2 PDB sc VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down cut
xm7 sc IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the IB diode length gives I/2

* OUTPUT BUFFER
xm9 o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm10 o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm11 OUT o3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, off with VGS=0 in power-down
xm12 OUT o3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* POWER-DOWN CLAMPS
* Every stage-1 node goes to VDD, which is also where o1 sits while INP < INN.
* Release then gives no pulse on OUT, because o1 never has to recover before the
* sink on o2 turns on.
xmc1 dn PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp only
xmc2 o1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp only
xmc3 ts PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp only
xmc4 o2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp only, sets OUT low
xmc5 tc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp only
xmc6 sc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp only
.ends vaf_comp
