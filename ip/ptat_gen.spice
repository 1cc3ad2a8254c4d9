.subckt ptat_gen VDD VSS PD ICHG_P ICHG_C IREF_C IB_P IB_C

* PNP ARRAY
* 3x3 common-centroid array: the 1x unit in the centre, the 8x units around it.
XQ1 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8A VSS VSS r0n sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8B VSS VSS r0n sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8C VSS VSS r0n sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8D VSS VSS r0n sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8E VSS VSS r0n sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8F VSS VSS r0n sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8G VSS VSS r0n sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8H VSS VSS r0n sky130_fd_pr__pnp_05v5_W3p40L3p40

* R0
XR0 r0p r0n VSS sky130_fd_pr__res_high_po_0p35 l=28 $ same unit as R_C, so the ratio R_C/R0 is a count

* DVBE PAIR
* Each device is 4 repeated fingers for a common-centroid quad. Bodies are tied
* to sources (isolated p-well over deep n-well), so VSB = 0 on a 0.75 V emitter.
XM1A d1 g e1 e1 sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion (W/L 8 total) keeps VGS low; long for matching
XM1B d1 g e1 e1 sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of XM1
XM1C d1 g e1 e1 sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of XM1
XM1D d1 g e1 e1 sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of XM1
XM2A d2 g r0p r0p sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM1
XM2B d2 g r0p r0p sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of XM2
XM2C d2 g r0p r0p sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of XM2
XM2D d2 g r0p r0p sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger of XM2

* PAIR CASCODES
* Both gates sit on vcas, which is referenced to ground, so d1 = d2 and neither
* follows VDD. XMC2 takes the whole supply swing on its drain.
XMC1 g vcas d1 d1 sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ L = 8 for gain; W/L 4 shares ss, 0 C room: pair 0.12 V, XMC2 0.14 V
XMC2 pn vcas d2 d2 sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMC1

* CASCODE GATE BIAS
* vcas = VBE + VGS of a weak lvt diode, so the pair VDS (0.12 to 0.16 V) tracks VBE
* over temperature. Two mirror units feed it, because one unit charged the cascode
* gates too slowly for a 10 us start.
XQC VSS VSS ec sky130_fd_pr__pnp_05v5_W3p40L3p40 $ placed beside the array
XNC vcas vcas ec ec sky130_fd_pr__nfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ narrow, sets the pair VDS

* POWER-DOWN SWITCH
XSW vdds PD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 4 mV drop at 19 uA

* PMOS MIRROR
* Unit: pfet_01v8_lvt w=32 l=8 at I/5, near weak inversion for a low VSG, because
* the XMC2 branch needs VBE + two VDS + VSG. Five units carry I. At ff, 85 C the
* reference branch must fit unit, cascode and top device in one VSG, so its units
* sit 20 to 35 mV lower in VDS than the output units. l=8 cuts the copy error
* that this gives (0.9% with w=32 l=4), and W/L 4 raises VSG by about 60 mV so
* the reference branch is less squeezed; headroom at ss, 0 C, 1.62 V is 60 mV.
* A larger unit (w=64 l=8) copied as well but slowed start-up past 10 us
* (failure note: PTAT mirror copy error at ff and 85 C).
* The cascodes share pcas. In the reference and loop branches a wide top device
* on the same gate holds the cascode VDS constant, because these two branches see
* the supply swing on opposite nodes (pn follows VDD, g does not).
* reference, diode at pn
XPREF0 sref pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched unit, long for matching
XPREF1 sref pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPREF2 sref pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPREF3 sref pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPREF4 sref pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCREF tref pcas sref VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, 16/2 per unit
XPTREF pn pcas tref VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ top device, wide so the cascode keeps about 80 mV
* loop, into the XM1 side
XPM10 sm1 pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPM11 sm1 pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPM12 sm1 pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPM13 sm1 pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPM14 sm1 pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCM1 tm1 pcas sm1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, 16/2 per unit
XPTM1 g pcas tm1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ matches XPTREF
* ICHG_P = I
XPCHP0 schp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCHP1 schp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCHP2 schp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCHP3 schp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCHP4 schp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCCHP ICHG_P pcas schp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, 16/2 per unit
* ICHG_C = 0.8 I
XPCHC0 schc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCHC1 schc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCHC2 schc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCHC3 schc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCCHC ICHG_C pcas schc VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ cascode, 16/2 per unit
* IREF_C = I
XPIRC0 sirc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIRC1 sirc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIRC2 sirc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIRC3 sirc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIRC4 sirc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCIRC IREF_C pcas sirc VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, 16/2 per unit
* IB_P = I
XPIBP0 sibp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIBP1 sibp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIBP2 sibp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIBP3 sibp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIBP4 sibp pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCIBP IB_P pcas sibp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, 16/2 per unit
* IB_C = I
XPIBC0 sibc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIBC1 sibc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIBC2 sibc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIBC3 sibc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPIBC4 sibc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCIBC IB_C pcas sibc VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, 16/2 per unit
* I/5 for the pcas sink
XPNB0 snb pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCNB nb pcas snb VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, 16/2 per unit
* 2I/5 for vcas
XPVC0 svc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPVC1 svc pn vdds VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror unit
XPCVC vcas pcas svc VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, 16/2 per unit

* PMOS CASCODE BIAS
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ground-referenced copy of I/5
XNS pcas nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XNB
XPB pcas pcas vdds VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets 0.17 to 0.23 V VSD on the mirror units

* START-UP
* sn is pulled up by a weak PD-gated pair and pulled down by a copy of the
* loop current on nb. While the loop is off, sn is high and three weak devices
* move the loop nodes towards their operating points: XSI1 pulls pn down
* slowly enough that the nb copy turns it off before pn passes its final value,
* XSI2 pulls pcas down no further than the XSK diode drop, and XSV lifts vcas
* to one threshold below sn. None of them takes pn or pcas to VSS, because a
* mirror gate far past its point makes every output dump charge into its node.
* The pull-up keeps drawing 0.3 to 0.85 uA through XSD and XSH while the loop runs.
XSU1 su1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, also the PD cut
XSU2 sn PD su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the pull-up
XSD sn nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x XNB in W/L, small gate so nb trips it fast
XSI1 pn sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA, slow enough for nb to trip it near the operating point
XSI2 sk sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pcas kick
XSK pcas sk sk VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick one diode drop above VSS
XSV vdds sn vcas VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vcas kick, lvt so that the follower reaches the pair cascodes' bias at ss
* Once sn falls below the switching point of the hold inverter (0.7 to 1.0 V),
* XSH joins XSD and sn stays near VSS while the loop runs. XSD alone lost to the
* pull-up at 0 C and 1.98 V with nominal or high R, and the injectors then
* stayed partly on (failure note: start-up sense at high R).
XHP hold sn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against XHN, so the switching point sits high
XHN hold sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak side of the hold inverter
XSH sn nb sh VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice XSD; w=6 settled faster but raised the tt overshoot to 1.09
XHS sh hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, on while sn is low

* POWER-DOWN CLAMPS
XPDBN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: 0.15 um leaked 37 nA at ff, 85 C
XPDBP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XPDBN for equal edges
XCLPN pn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, off while running
XCLPC pcas pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, off while running
XCLG g PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, off while running
XCLVC vcas PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, off while running
XCLNB nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, off while running
XCLS sn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, off while running
* The emitter and pair nodes discharge only through the PNP junctions, which
* takes far longer than a power-down, so they are clamped too. l=0.5 keeps the
* clamps' leakage on the dVBE nodes in the pA range at 85 C.
XCLE1 e1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only
XCLE8 r0n PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only, r0p follows through R0
XCLEC ec PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only
XCLD1 d1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only
XCLD2 d2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only, matches XCLD1

* WIRE LOADS
cwpn pn VSS 20f $ estimated wire load
cwpcas pcas VSS 20f $ estimated wire load
cwg g VSS 5f $ estimated wire load
cwvcas vcas VSS 5f $ estimated wire load
cwr0p r0p VSS 3f $ estimated wire load
cwr0n r0n VSS 5f $ estimated wire load
.ends ptat_gen
