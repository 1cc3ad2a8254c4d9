ikawaketherm static ratio: ptat_gen with its loads and both OTAs in a DC servo at 37 C
.include ptat_gen.spice
.include vaf_ota.spice
.temp 37

VDD vdd 0 1.8
VREF vref 0 1.2
VPD pd 0 0

* CHARGING INPUTS AT THE RAMP AVERAGE
VCHP chp 0 0.5
VCHC chc 0 0.5

xptat vdd 0 pd chp chc iref ibp ibc ptat_gen

* R_C AND THE DIVIDER, AS IN OSC-CON AND OSC-PTAT
xrc1 iref c1 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc2 c1 c2 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc3 c2 c3 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc4 c3 c4 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc5 c4 c5 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc6 c5 c6 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc7 c6 c7 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc8 c7 c8 0 sky130_fd_pr__res_high_po_0p35 l=28
xrc9 c8 0 0 sky130_fd_pr__res_high_po_0p35 l=28
xrd1 vref d1 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd2 d1 d2 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd3 d2 d3 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd4 d3 d4 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd5 d4 d5 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd6 d5 d6 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd7 d6 vtgt 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd8 vtgt d8 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd9 d8 d9 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd10 d9 d10 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd11 d10 d11 0 sky130_fd_pr__res_high_po_0p35 l=130
xrd12 d11 0 0 sky130_fd_pr__res_high_po_0p35 l=130

* BIAS DIODES
xnbp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA SERVOS
* INN follows OUT with unity gain around 0.8 V, so INN - INP is the input
* offset with OUT near its locked level.
Einp innp 0 vol='V(vtgt) + (V(outp) - 0.8)'
xotap vdd 0 pd ibp vtgt innp outp vaf_ota
Einc innc 0 vol='V(iref) + (V(outc) - 0.8)'
xotac vdd 0 pd ibc iref innc outc vaf_ota

.control
op
let offset_ptat_mv = 1000*(v(innp) - v(vtgt))
let offset_con_mv = 1000*(v(innc) - v(iref))
let ichg_p = -i(vchp)
let ichg_c = -i(vchc)
let vr0_mv = 1000*(v(xptat.r0p) - v(xptat.r0n))
let ratio_static = ichg_p*v(iref)/(ichg_c*v(vtgt))
let ratio_servo = ichg_p*v(innc)/(ichg_c*v(innp))
print offset_ptat_mv offset_con_mv ichg_p ichg_c vr0_mv ratio_static ratio_servo
.endc
.end
