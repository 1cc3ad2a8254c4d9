.subckt osc_con VDD VSS PD PDB VREF IB ICHG IREF CLK

* BIAS DIODE
* The IB port is the NMOS bias gate line (nb) shared by osc_core and vaf_ota.
xnb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ agreed 1:1 bias unit
xnbc IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls nb low in power-down
cwnb IB VSS 10f $ estimated wire load

* TARGET RESISTOR R_C
* Nine R0 units from IREF to VSS, with no switch in series, because ptat_gen
* cuts IREF in power-down and R_C then holds the target at VSS.
xrc1 IREF c1 VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
xrc2 c1 c2 VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
xrc3 c2 c3 VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
xrc4 c3 c4 VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
xrc5 c4 c5 VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
xrc6 c5 c6 VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
xrc7 c6 c7 VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
xrc8 c7 c8 VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
xrc9 c8 VSS VSS sky130_fd_pr__res_high_po_0p35 l=28 $ R0 unit
cwtgt IREF VSS 5f $ estimated wire load

* CORE AND INTEGRATOR
xcore VDD VSS PD PDB IB ICHG vc vosc CLK osc_core
xota VDD VSS PD IB IREF vosc vc vaf_ota
cwvc vc VSS 10f $ estimated wire load
cwvosc vosc VSS 5f $ estimated wire load

* V_C PRESET
xpre vc PDB VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the 0.6 pF Cc unit and the V_C wiring to VREF
.ends osc_con
