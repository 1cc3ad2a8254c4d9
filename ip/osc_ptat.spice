.subckt osc_ptat VDD VSS PD PDB VREF IB ICHG CLK

* BIAS DIODE
* The IB port is the NMOS bias gate line (nb) shared by osc_core and vaf_ota.
xnb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ agreed 1:1 bias unit
xnbc IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls nb low in power-down
cwnb IB VSS 10f $ estimated wire load

* TARGET DIVIDER
* Twelve equal units from VREF, tapped at 5/12 (0.5 V). The cut sits at the
* VSS end and is wide, because its on-resistance adds to the lower five
* units and moves the tap by about 0.02%. In power-down vtgt floats up to VREF.
xrd1 VREF d1 VSS sky130_fd_pr__res_high_po_0p35 l=130 $ 130 kOhm units, 0.77 uA from VREF at tt
xrd2 d1 d2 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd3 d2 d3 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd4 d3 d4 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd5 d4 d5 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd6 d5 d6 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd7 d6 vtgt VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd8 vtgt d8 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd9 d8 d9 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd10 d9 d10 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd11 d10 d11 VSS sky130_fd_pr__res_high_po_0p35 l=130
xrd12 d11 dcut VSS sky130_fd_pr__res_high_po_0p35 l=130
xdcut dcut PDB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.1 kOhm on, against 650 kOhm below the tap
cwtgt vtgt VSS 5f $ estimated wire load

* CORE AND INTEGRATOR
xcore VDD VSS PD PDB IB ICHG vc vosc CLK osc_core
xota VDD VSS PD IB vtgt vosc vc vaf_ota
cwvc vc VSS 10f $ estimated wire load
cwvosc vosc VSS 5f $ estimated wire load

* V_C PRESET
xpre vc PDB VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the 0.6 pF Cc unit and the V_C wiring to VREF
.ends osc_ptat
