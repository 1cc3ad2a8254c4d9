.subckt vaf_ota VDD VSS PD IB INP INN OUT

* LOCAL POWER-DOWN INVERTER
xipn pdl PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives three gates
xipp pdl PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* BIAS
xmnb pbias IB ncut VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five times the diode length, I/5
xmncut ncut pdl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down cut, a few mV drop
xmncl ncut PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp only, ncut floats between two off devices
xmpb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, small so pbias settles in about 0.1 us

* FIRST STAGE
* Source resistors set Gm near 1.9 uS and stretch the linear range to about
* 0.4 V, because INN carries the whole ramp and the lock point is the average
* of the pair's output current over it.
xmt1 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmt2 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, tail 2I/5
xrsa tail sa VSS sky130_fd_pr__res_high_po_0p35 l=260 $ about 260 kOhm, 0.1 V drop
xrsb tail sb VSS sky130_fd_pr__res_high_po_0p35 l=260 $ matched to xrsa
xmpn n0 INN sa sa sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for offset drift, lvt for headroom at 1.62 V
xmpp n1 INP sb sb sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmpn
* The load mirror is degenerated like the pair. Undegenerated, its gm (about
* 11 uS) against the pair's Gm multiplied its VGS mismatch by 3.3 at the input,
* and it set most of the OTA offset.
xmn0 n0 n0 m0 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror
xmn1 n1 n0 m1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmn0
xrm0 m0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 40 mV drop at tt, because 0.1 V left xmn1 unsaturated at ff, 85 C, high R
xrm1 m1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100 $ matched to xrm0

* SECOND STAGE
xmn2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ undegenerated, so the right-half-plane zero gm2/Cc stays near 1 MHz
xmpl OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, I/5, output up to 1.25 V at 1.62 V

* MILLER INTEGRATOR
* Cc is three equal units. In power-down two of them are shorted and one holds
* VREF, then all three join n1 at release. Cc then starts near 0.4 V, so OUT
* lands near 0.4 V above the second-stage VGS, well inside the comparator's
* range, instead of at VGS (Cc shorted) or at the rail (Cc holding VREF).
xcc1 nca OUT sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ 0.6 pF unit, Cc/Gm near 1 us at tt
xcc2 nca OUT sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ 0.6 pF unit
xcc3 ncb OUT sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ 0.6 pF unit
xsan nca pdl n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, far below 1/Gm
xsap nca PD n1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsan
xsbn ncb pdl n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of xsan for half the capacitance
xsbp ncb PD n1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsbn
xpan nca PD OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, shorts two units in power-down
xpap nca pdl OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpbn ncb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* POWER-DOWN CLAMPS
* pbias at VDD turns off xmt1, xmt2 and xmpl, the non-lvt cuts of the tail and
* output branches. OUT is left floating for the wrapper's preset switch.
xcpb pbias pdl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcn0 n0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcn1 n1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xctl tail PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sa and sb follow through the resistors

* ESTIMATED WIRE LOADS
cwn1 n1 VSS 2f $ estimated wire load
cwnca nca VSS 2f $ estimated wire load
cwncb ncb VSS 1f $ estimated wire load
cwpb pbias VSS 2f $ estimated wire load
.ends vaf_ota
