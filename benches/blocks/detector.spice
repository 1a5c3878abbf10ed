sampler and gm_pump gain with ref_buf timing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/ref_buf.spice
.include ../../circuits/sampler.spice
.include ../../circuits/gm_pump.spice

.param supply=1.8
.param tank_dc=0.96 $ the oscillator's own tank level at tt, bench vco_start
.csparam supply={supply}
.csparam tank_dc={tank_dc}

* SUPPLIES
Vdd vdd 0 {supply}
Vdd_pump vdd_pump 0 {supply}
Ibias vdd_pump ib_pump 5u
Ven en 0 {supply}
Vgear gear 0 0

* REFERENCE THROUGH 50 OHM
Vref ref_source 0 pulse(0 {supply} 1.5n 100p 100p 4.9n 10n)
Rref ref_source ref_in 50

* TANK AT 3.2 GHZ
* Rising zero crossings of v(tank_p)-v(tank_n) fall at multiples of 312.5 ps
* 20 ohm is the reactance of the tank capacitance, which the hold capacitors charge from
Vtank_p tank_p 0 sin({tank_dc} 0.4 3.2e9 0 0 0)
Vtank_n tank_n 0 sin({tank_dc} -0.4 3.2e9 0 0 0)
Rtank_p tank_p p 20
Rtank_n tank_n n 20

* DETECTOR
Xbuf vdd 0 ref_in ref_clk samp samp_b gate ref_buf
Cref_clk ref_clk 0 30f
Xsampler p n samp samp_b sp sn 0 sampler
Xpump vdd_pump 0 sp sn gate en gear out ib_pump gm_pump
Vout out 0 0.9

* TANK LOAD IN EACH SAMPLER STATE
Vsamp_ac samp_ac 0 {supply}
Vsamp_b_ac samp_b_ac 0 0
Vp_ac p_ac 0 dc {tank_dc} ac 0.5
Vn_ac n_ac 0 dc {tank_dc} ac 0.5 180
Ibias_ac vdd ib_ac 5u
Xsampler_ac p_ac n_ac samp_ac samp_b_ac sp_ac sn_ac 0 sampler
Xpump_ac vdd 0 sp_ac sn_ac 0 0 0 out_ac ib_ac gm_pump
Vout_ac out_ac 0 0.9

* The hold nodes have no DC path, so the transient starts them at the tank common mode
.ic v(sp)={tank_dc} v(sn)={tank_dc}

.options method=trap

.control
set num_threads=1
setplot const
let failures = 0
let npoint = 16
let period_vco = 312.5p
let v_mid = supply/2
let missing = 1e9
let tau = vector(16)*0 + missing
let held = vector(16)*0 + missing
let iout = vector(16)*0 + missing
let iout_gear = vector(16)*0 + missing
let held_cm = vector(16)*0 + missing
let source_low = vector(16)*0 + missing
let samp_width = 0
let iout_off_na = missing
let held_off_mv = missing
let c_high_ff = 0
let track_gain = 0
let track_delay_ps = 0
let k = 0

* tank-side differential capacitance, samp high then low
* With samp high the hold voltage over the tank voltage at the tank level is the tracking
* gain that scales the detector gain, and its phase is the tracking delay.
ac lin 1 3.2e9 3.2e9
let const.c_high_ff = -imag(i(vp_ac))/(2*pi*3.2e9)*1e15
let track = (v(sp_ac) - v(sn_ac))/(v(p_ac) - v(n_ac))
let const.track_gain = mag(track)
let const.track_delay_ps = -ph(track)/(2*pi*3.2e9)*1e12
alter vsamp_ac dc=0
alter vsamp_b_ac dc=$&supply
ac lin 1 3.2e9 3.2e9
let c_low_ff = -imag(i(vp_ac))/(2*pi*3.2e9)*1e15
setplot const
let c_step_ff = c_high_ff - ac2.c_low_ff
echo "tank_c_samp_high_ff = $&c_high_ff"
echo "tank_c_samp_low_ff = $&ac2.c_low_ff"
echo "tank_c_step_ff = $&c_step_ff"
echo "track_gain = $&track_gain"
echo "track_delay_ps = $&track_delay_ps"

* phase sweep over one VCO period in both gears
foreach gear 0 $&supply
  alter vgear dc=$gear
  let const.k = 0
  while const.k < const.npoint
    let tau_target = 10p + const.k*const.period_vco/const.npoint
    let td = 5*const.period_vco - tau_target - 50p
    alter @vref[pulse] = [ 0 $&supply $&td 100p 100p 4.9n 10n ]
    tran 2p 23n 0 5p
    let vd = v(sp) - v(sn)
    let ref_edge = -1
    let samp_fall = -1
    let held_v = const.missing
    let iout_avg = const.missing
    meas tran ref_edge when v(ref_in)=$&v_mid rise=2
    meas tran samp_rise when v(samp)=$&v_mid rise=2
    meas tran samp_fall when v(samp)=$&v_mid fall=2
    let hold_start = samp_fall + 1n
    let hold_stop = samp_fall + 8n
    let period_stop = ref_edge + 10n
    meas tran held_v avg vd from=$&hold_start to=$&hold_stop
    meas tran iout_avg avg i(vout) from=$&ref_edge to=$&period_stop
    let cm = (v(sp) + v(sn))/2
    let cm_v = const.missing
    let s1_low = const.missing
    let s2_low = const.missing
    meas tran cm_v avg cm from=$&hold_start to=$&hold_stop
    meas tran s1_low min v(xpump.s1) from=$&hold_start to=$&hold_stop
    meas tran s2_low min v(xpump.s2) from=$&hold_start to=$&hold_stop
    let tau_k = const.period_vco*(floor(ref_edge/const.period_vco) + 1) - ref_edge
    if abs(tau_k - tau_target) > 10p
      let const.failures = const.failures + 1
    end
    if held_v = const.missing
      let const.failures = const.failures + 1
    end
    if iout_avg = const.missing
      let const.failures = const.failures + 1
    end
    if $gear = 0
      let const.tau[const.k] = tau_k
      let const.held[const.k] = held_v
      let const.iout[const.k] = iout_avg
      let const.samp_width = samp_fall - samp_rise
      let const.held_cm[const.k] = cm_v
      let const.source_low[const.k] = min(s1_low, s2_low)
    else
      let const.iout_gear[const.k] = iout_avg
    end
    let const.k = const.k + 1
  end
end
alter vgear dc=0

* enable low at the largest positive sample
alter ven dc=0
let td = 5*const.period_vco - 10p - 4*const.period_vco/const.npoint - 50p
alter @vref[pulse] = [ 0 $&supply $&td 100p 100p 4.9n 10n ]
tran 2p 23n 0 5p
let vd = v(sp) - v(sn)
let iout_off = const.missing
let held_off = const.missing
meas tran ref_edge when v(ref_in)=$&v_mid rise=2
let period_stop = ref_edge + 10n
meas tran iout_off avg i(vout) from=$&ref_edge to=$&period_stop
meas tran held_off avg vd from=$&ref_edge to=$&period_stop
if iout_off < const.missing
  let const.iout_off_na = iout_off*1e9
end
if held_off < const.missing
  let const.held_off_mv = held_off*1e3
end
setplot const

* a failed measure leaves its entry missing
let k = 0
while k < npoint
  if tau[k] = missing
    let failures = failures + 1
  end
  if held[k] = missing
    let failures = failures + 1
  end
  if iout[k] = missing
    let failures = failures + 1
  end
  if iout_gear[k] = missing
    let failures = failures + 1
  end
  if held_cm[k] = missing
    let failures = failures + 1
  end
  if source_low[k] = missing
    let failures = failures + 1
  end
  let k = k + 1
end

* table
let k = 0
while k < npoint
  let tau_ps = tau[k]*1e12
  let held_mv = held[k]*1e3
  let iout_na = iout[k]*1e9
  let iout_gear_na = iout_gear[k]*1e9
  echo "tau_ps_$&k = $&tau_ps"
  echo "held_mv_$&k = $&held_mv"
  echo "iout_na_$&k = $&iout_na"
  echo "iout_gear_na_$&k = $&iout_gear_na"
  let cm_mv = held_cm[k]*1e3
  let source_mv = source_low[k]*1e3
  echo "held_cm_mv_$&k = $&cm_mv"
  echo "pump_source_mv_$&k = $&source_mv"
  let k = k + 1
end

* held common mode against the tank's, and the pump's lowest input source
let held_cm_min_mv = vecmin(held_cm)*1e3
let held_cm_max_mv = vecmax(held_cm)*1e3
let tank_dc_mv = tank_dc*1e3
let pump_source_min_mv = vecmin(source_low)*1e3
echo "tank_dc_mv = $&tank_dc_mv"
echo "held_cm_min_mv = $&held_cm_min_mv"
echo "held_cm_max_mv = $&held_cm_max_mv"
echo "pump_source_min_mv = $&pump_source_min_mv"

* lock point, where the held sample falls through zero as the tank lags
* gm at lock is the current step over the held step between the two points around it
* The sweep spans one VCO period, so the pair that straddles its end is checked too, because
* the sampling delay moves the lock point across that end at some corners.
let found = 0
let k = 0
while k < npoint
  let next = k + 1
  let wrap = 0
  if next = npoint
    let next = 0
    let wrap = period_vco
  end
  let step = tau[next] + wrap - tau[k]
  if held[k] > 0
    if held[next] <= 0
      let slope_mv_ps = (held[next] - held[k])/step*1e-9
      let lock_ps = (tau[k] + held[k]/(held[k] - held[next])*step)*1e12
      let gm_lock_us = (iout[k] - iout[next])/(held[k] - held[next])*1e6
      let gm_lock_gear_us = (iout_gear[k] - iout_gear[next])/(held[k] - held[next])*1e6
      let found = found + 1
    end
  end
  let k = k + 1
end
if found = 1
  let slope_abs = abs(slope_mv_ps)
  echo "held_slope_mv_per_ps = $&slope_abs"
  echo "lock_zero_crossing_ps = $&lock_ps"
  echo "gm_eff_us = $&gm_lock_us"
  echo "gm_eff_gear_us = $&gm_lock_gear_us"
else
  echo "lock point not found"
  let failures = failures + 1
end

* lock point of the loop, where the average current falls through zero
let found = 0
let k = 0
while k < npoint
  let next = k + 1
  let wrap = 0
  if next = npoint
    let next = 0
    let wrap = period_vco
  end
  let step = tau[next] + wrap - tau[k]
  if iout[k] > 0
    if iout[next] <= 0
      let lock_current_ps = (tau[k] + iout[k]/(iout[k] - iout[next])*step)*1e12
      let found = found + 1
    end
  end
  let k = k + 1
end
if found = 1
  echo "lock_current_zero_ps = $&lock_current_ps"
else
  echo "current zero crossing not found"
  let failures = failures + 1
end

* gm fitted over the linear part of the held range
let sum_vv = 0
let sum_vi = 0
let sum_vi_gear = 0
let k = 0
while k < npoint
  if abs(held[k]) < 0.45
    let sum_vv = sum_vv + held[k]*held[k]
    let sum_vi = sum_vi + held[k]*iout[k]
    let sum_vi_gear = sum_vi_gear + held[k]*iout_gear[k]
  end
  let k = k + 1
end
let gm_fit_us = sum_vi/sum_vv*1e6
let gm_fit_gear_us = sum_vi_gear/sum_vv*1e6
echo "gm_fit_us = $&gm_fit_us"
echo "gm_fit_gear_us = $&gm_fit_gear_us"

* positive held sample must source current into out
let gm_sign = -1
if found = 1
  if gm_lock_us > 0
    if gm_lock_gear_us > 0
      let gm_sign = 1
    end
  end
end
echo "gm_sign = $&gm_sign"
if gm_sign < 0
  let failures = failures + 1
end
if iout_off_na = missing
  let failures = failures + 1
end
if held_off_mv = missing
  let failures = failures + 1
end
echo "iout_en_low_na = $&iout_off_na"
echo "held_en_low_mv = $&held_off_mv"

* reference spur from the tank load step
* The sampler adds c_step for samp_width each period, a pulse of frequency deviation with fundamental 2 df (tp/T) sinc(pi tp/T)
let c_tank = 1.24p
let f_vco = 3.2e9
let f_ref = 100e6
let df = f_vco*c_step_ff*1e-15/(2*c_tank)
let x = pi*samp_width*f_ref
let beta = 2*df*samp_width*f_ref*sin(x)/x/f_ref
let spur_dbc = 20*log10(beta/2)
let samp_width_ps = samp_width*1e12
echo "samp_width_ps = $&samp_width_ps"
echo "spur_dbc = $&spur_dbc"
echo "failures = $&failures"
.endc
.end
