* tfc_analog: PTAT generator, both VAF oscillators and the power-down buffers
.include ptat_gen.spice
.include osc_ptat.spice
.include osc_con.spice

.subckt tfc_analog VDD VSS VREF PD CLK_PTAT CLK_CON

* POWER-DOWN BUFFERS
* PD arrives from a standard cell; two inverters give clean local PD and PDB
* that drive every cut and clamp gate of the three blocks (about 60 fF).
xpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdbp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpdn pdi pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpdp pdi pdb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
cwpd pdi VSS 20f $ estimated wire load
cwpdb pdb VSS 20f $ estimated wire load

* PTAT GENERATOR
xptat VDD VSS pdi ichg_p ichg_c iref_c ib_p ib_c ptat_gen

* OSCILLATORS
xoscp VDD VSS pdi pdb VREF ib_p ichg_p CLK_PTAT osc_ptat
xoscc VDD VSS pdi pdb VREF ib_c ichg_c iref_c CLK_CON osc_con

* ESTIMATED WIRE LOADS
* current lines run about 150 um from the mirror to each oscillator
cwichp ichg_p VSS 15f $ estimated wire load
cwichc ichg_c VSS 15f $ estimated wire load
cwiref iref_c VSS 15f $ estimated wire load
cwibp ib_p VSS 15f $ estimated wire load
cwibc ib_c VSS 15f $ estimated wire load
.ends tfc_analog
