* SUPPLIES AND REFERENCE
* The macro and the standard cells around it have separate supplies, so that
* i(VDD) and i(VREF) are the macro's own.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VREF vref_src 0 {vref}
RVREF vref_src vref 50 $ output impedance of the bench reference

* POWER-DOWN DRIVER AND CLOCK LOADS
* pdctl is 1 for power-down, scaled here to the cells' supply
BPDIN pd_in 0 V=v(vddl)*v(pdctl)
XPDDRV pd_in 0 0 vddl vddl pd sky130_fd_sc_hd__buf_2
XLDP clk_ptat 0 0 vddl vddl clk_ptat_buf sky130_fd_sc_hd__buf_1
XLDC clk_con 0 0 vddl vddl clk_con_buf sky130_fd_sc_hd__buf_1

XDUT vdd 0 vref pd clk_ptat clk_con tfc_analog
