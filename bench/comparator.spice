ikawaketherm comparator: vaf_comp delay against input common mode

.include ../ip/vaf_comp.spice

.param vcm=0.85

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
IB vdd nb 2u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUTS
* INP ramps at 2.4 V/us from 0.2 V below VCM to 0.2 V above it.
VINN inn_src 0 {vcm}
RINN inn_src inn 1k
VINP inp_src 0 PWL(0 {vcm-0.2} 100n {vcm-0.2} 266.67n {vcm+0.2})
RINP inp_src inp 1k
cinp inp 0 1p

xdut vdd 0 pd pdb nb inp inn out vaf_comp

* LATCH INPUT LOAD
* Same devices as the input inverter and NAND of the osc_core latch
xlip san out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlin san out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp1 n1 san vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2 n1 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln1 n1 san lx 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln2 lx vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(vdd) v(inp) v(out)
.tran 0.2n 300n

.control
let worst = 0
let failed = 0
set unit = _ns
foreach label 550 700 850 1000 1150
  let cm = $label/1000
  alterparam vcm = $&cm
  reset
  run

  * A failed meas keeps its old value, so both times start from values that are caught below.
  let tin = -1
  let tout = -2
  let half = v(vdd)[0]/2
  meas tran tin when v(inp)=$&cm rise=1
  meas tran tout when v(out)=$&half rise=1
  meas tran vbefore find v(out) at=90n
  let valid = 1
  if vbefore > 0.1*v(vdd)[0]
    echo "error: OUT is not low before the ramp at VCM = $&cm V"
    let valid = 0
  end
  if tin < 0 | tout <= tin
    echo "error: no OUT rise after the INP crossing at VCM = $&cm V"
    let valid = 0
  end

  if valid = 1
    let delay = (tout - tin)*1e9
    echo "delay_cm$label$unit = $&delay"
    if delay > worst
      let worst = delay
    end
  else
    let failed = 1
  end
end

if failed = 0
  echo "delay_ns = $&worst"
end

* COST
shell python3 $ROOT/tools/cpu_time.py
.endc

.end
