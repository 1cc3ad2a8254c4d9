ikawaketherm core: osc_core alone with V_C held, half-period asymmetry
.include ../ip/vaf_comp.spice
.include ../ip/osc_core.spice

* SUPPLY AND POWER-DOWN
* Power-down is held for the first 0.2 us so that the latch starts from its
* preset state and the operating point has no free latch to settle.
VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0)
VPDB pdb 0 PWL(0 0 0.2u 0 0.201u {vdd})

* THRESHOLD
* No VAF loop here, so each half-period ends at the same held V_C.
VVC vc_src 0 0.8
RVC vc_src vc 1k

* BIAS DIODE
IIB vdd ib 2u
xnb ib ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHARGING CURRENT
* The unit current at this corner's temperature (1.94 uA at 37 C, PTAT),
* copied to ICHG by a long 1:1 PMOS mirror.
BREF ref 0 I=1.94e-6*(temper+273.15)/310.15
xmr ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo ichg ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut vdd 0 pd pdb ib ichg vc vosc clk osc_core

* CLOCK LOAD
xld clk 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_1

.save v(vdd) v(clk)
.tran 0.5n 8u

.control
run

* EDGES
* Four whole periods from the first rise after 1.5 us of start-up.
* A failed meas keeps its old value, so every edge is preset out of range.
let half = v(vdd)[0]/2
let failed = 0
let trise = -1
meas tran trise when v(clk)=$&half rise=1 td=1.5e-6
if trise < 1.5e-6
  let failed = 1
end
let edge = trise
let thigh = 0
let tlow = 0
repeat 4
  if failed = 0
    let tfall = -1
    meas tran tfall when v(clk)=$&half fall=1 td=$&edge
    if tfall <= edge
      let failed = 1
    else
      let trise = -1
      meas tran trise when v(clk)=$&half rise=1 td=$&tfall
      if trise <= tfall
        let failed = 1
      else
        let thigh = thigh + tfall - edge
        let tlow = tlow + trise - tfall
        let edge = trise
      end
    end
  end
end

* FIGURES
if failed = 0
  let duty = abs(thigh - tlow)/(thigh + tlow)*100
  let period = (thigh + tlow)/4*1e6
  echo "duty_error_pct = $&duty"
  echo "period_us = $&period"
else
  echo "error: CLK did not make four whole periods after start-up"
end
.endc

.end
