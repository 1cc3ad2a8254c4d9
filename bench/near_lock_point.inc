* OPERATING POINT
* A reset takes the temperature back to the deck's own, so it is set again after each one.
if $last_t < -50
  alterparam ramp_ptat = 0.5
  alterparam ramp_con = 0.5
  reset
  option temp=$t
  tran 0.1n 0.2n
  set hold_ptat = $&v(xdut.xoscp.vtgt)[0]
  set hold_con = $&v(xdut.iref_c)[0]
  destroy
else
  let hold = $hold_con*($t + 273.15)/($last_t + 273.15)
  set hold_con = $&hold
end
alterparam ramp_ptat = $hold_ptat
alterparam ramp_con = $hold_con
reset
option temp=$t
tran 0.1n 0.2n
set hold_ptat = $&v(xdut.xoscp.vtgt)[0]
set hold_con = $&v(xdut.iref_c)[0]
let r0 = 0.056/abs(i(vr0)[0])
let current = (v(xdut.xptat.r0p)[0] - v(xdut.xptat.r0n)[0])/r0
let base_ptat = 2*v(xdut.xoscp.vtgt)[0] - current/1p*63n
let base_con = 2*v(xdut.iref_c)[0] - 0.8*current/1p*76n
if $last_t < -50
  let period = 4*1p*v(xdut.iref_c)[0]/(0.8*current) + 2*76n
  set period_con = $&period
end
let step = $t - $last_t
let offset = $offset_ptat + $slope_ptat*step
set try_ptat = $&offset
let offset = $offset_con + $slope_con*step
set try_con = $&offset
set base_ptat = $&base_ptat
set base_con = $&base_con
set step = $&step
alterparam n1_ptat = $&v(xdut.xoscp.xota.n0)[0]
alterparam n1_con = $&v(xdut.xoscc.xota.n0)[0]
destroy

set probe = 1
foreach pass 1 2
  if $probe = 1

    * PROBE
    set probes = $pass
    let vc = $base_ptat + $try_ptat
    alterparam vc_ptat = $&vc
    let ramp = vc - 0.03
    alterparam ramp_ptat = $&ramp
    let vc = $base_con + $try_con
    alterparam vc_con = $&vc
    let ramp = vc - 0.03
    alterparam ramp_con = $&ramp
    let stop = $probe_periods*$period_con
    set stop = $&stop
    reset
    option temp=$t
    tran 1n $stop
    let half = vecmax(v(clk_con))/2
    set half = $&half

    * OSC-PTAT LIMIT
    meas tran rise1 when v(clk_ptat)=$half rise=1
    meas tran rise2 when v(clk_ptat)=$half rise=2
    meas tran rise3 when v(clk_ptat)=$half rise=3
    meas tran sample1 find v(xdut.xoscp.vc) at=$&rise1
    meas tran sample2 find v(xdut.xoscp.vc) at=$&rise2
    meas tran sample3 find v(xdut.xoscp.vc) at=$&rise3
    if $pass = 1
      if abs(sample2 - sample1) > 2m
        let ratio = (sample3 - sample2)/(sample2 - sample1)
        if ratio > 0.3
          if ratio < 0.8
            set ratio_ptat = $&ratio
          end
        end
      end
    else
      let move = $try_ptat - $first_try_ptat
      if abs(move) > 2m
        let gain = (sample1 - $first_sample_ptat)/move
        if gain > 0.5
          if gain < 1.2
            set gain_ptat = $&gain
          end
        end
      end
    end
    let limit = sample3 + (sample3 - sample2)*$ratio_ptat/(1 - $ratio_ptat)
    set first_try_ptat = $try_ptat
    set first_sample_ptat = $&sample1
    let offset = $try_ptat + (limit - sample1)/$gain_ptat
    set try_ptat = $&offset

    * OSC-CON LIMIT
    meas tran rise1 when v(clk_con)=$half rise=1
    meas tran rise2 when v(clk_con)=$half rise=2
    meas tran rise3 when v(clk_con)=$half rise=3
    meas tran sample1 find v(xdut.xoscc.vc) at=$&rise1
    meas tran sample2 find v(xdut.xoscc.vc) at=$&rise2
    meas tran sample3 find v(xdut.xoscc.vc) at=$&rise3
    if $pass = 1
      if abs(sample2 - sample1) > 2m
        let ratio = (sample3 - sample2)/(sample2 - sample1)
        if ratio > 0.3
          if ratio < 0.8
            set ratio_con = $&ratio
          end
        end
      end
    else
      let move = $try_con - $first_try_con
      if abs(move) > 2m
        let gain = (sample1 - $first_sample_con)/move
        if gain > 0.5
          if gain < 1.2
            set gain_con = $&gain
          end
        end
      end
    end
    let limit = sample3 + (sample3 - sample2)*$ratio_con/(1 - $ratio_con)
    set first_try_con = $try_con
    set first_sample_con = $&sample1
    let offset = $try_con + (limit - sample1)/$gain_con
    set try_con = $&offset
    let period = (rise3 - rise1)/2
    set period_con = $&period
    destroy

    * NEED FOR A SECOND PROBE
    set probe = 0
    if abs($try_ptat - $first_try_ptat) > 3m
      set probe = 1
    end
    if abs($try_con - $first_try_con) > 3m
      set probe = 1
    end
  end
end

* SETTLING RUN
let vc = $base_ptat + $try_ptat
alterparam vc_ptat = $&vc
let ramp = vc - 0.03
alterparam ramp_ptat = $&ramp
let vc = $base_con + $try_con
alterparam vc_con = $&vc
let ramp = vc - 0.03
alterparam ramp_con = $&ramp
let stop = $settle_periods*$period_con
if stop < $settle_min
  let stop = $settle_min
end
set stop = $&stop
reset
option temp=$t
tran 1n $stop
let dvbe = v(xdut.xptat.r0p) - v(xdut.xptat.r0n)
wrdata {$wave}.txt v(clk_ptat) v(clk_con) v(xdut.xoscp.vc) v(xdut.xoscc.vc) dvbe

* OFFSET NEEDED HERE
* V_C at the first and the last rising edge of its own clock
meas tran first_ptat when v(clk_ptat)=$half rise=1
meas tran last_ptat when v(clk_ptat)=$half rise=last
meas tran first_con when v(clk_con)=$half rise=1
meas tran last_con when v(clk_con)=$half rise=last
meas tran vfirst_ptat find v(xdut.xoscp.vc) at=$&first_ptat
meas tran vlast_ptat find v(xdut.xoscp.vc) at=$&last_ptat
meas tran vfirst_con find v(xdut.xoscc.vc) at=$&first_con
meas tran vlast_con find v(xdut.xoscc.vc) at=$&last_con
let need_ptat = $try_ptat + (vlast_ptat - vfirst_ptat)/$gain_ptat
let need_con = $try_con + (vlast_con - vfirst_con)/$gain_con
if $last_t > -50
  * Supply points at one temperature give no slope.
  if abs($step) > 0.5
    let slope = (need_ptat - $offset_ptat)/$step
    set slope_ptat = $&slope
    let slope = (need_con - $offset_con)/$step
    set slope_con = $&slope
  end
end
set offset_ptat = $&need_ptat
set offset_con = $&need_con
echo "stop_$key = $stop" >> $start_file
echo "probes_$key = $probes" >> $start_file
echo "ratio_ptat_$key = $ratio_ptat" >> $start_file
echo "gain_ptat_$key = $gain_ptat" >> $start_file
echo "start_ptat_$key = $try_ptat" >> $start_file
echo "need_ptat_$key = $offset_ptat" >> $start_file
echo "ratio_con_$key = $ratio_con" >> $start_file
echo "gain_con_$key = $gain_con" >> $start_file
echo "start_con_$key = $try_con" >> $start_file
echo "need_con_$key = $offset_con" >> $start_file
set last_t = $t
