ref_buf timing with sampler and gm_pump loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/ref_buf.spice
.include ../../circuits/sampler.spice
.include ../../circuits/gm_pump.spice

.param supply=1.8
.csparam supply={supply}

* SUPPLIES
Vdd vdd 0 {supply}
Vdd_ref vdd_ref 0 {supply}
Ibias vdd ib_pump 5u

* REFERENCE THROUGH 50 OHM
Vref ref_source 0 pulse(0 {supply} 1n 100p 100p 4.9n 10n)
Rref ref_source ref_in 50

* DEVICE UNDER TEST
Xbuf vdd_ref 0 ref_in ref_clk samp samp_b gate ref_buf
Cref_clk ref_clk 0 30f

* LOADS
Vp p 0 0.9
Vn n 0 0.9
Xsampler p n samp samp_b sp sn 0 sampler
Xpump vdd 0 sp sn gate vdd 0 out ib_pump gm_pump
Vout out 0 0.9

.options method=trap

.control
set num_threads=1
tran 2p 32n 0 2p
* a failed measure keeps the -1 set here
let samp_rise = -1
let samp_fall = -1
let samp_90 = -1
let samp_10 = -1
let ref_edge = -1
let gate_fall = -1
let gate_rise = -1
let gate_next_fall = -1
let samp_next_rise = -1
let ref_clk_rise = -1
let samp_b_rise = -1
let supply_avg = 1
let v_mid = supply/2
let v_90 = 0.9*supply
let v_10 = 0.1*supply
meas tran samp_rise when v(samp)=$&v_mid rise=2
meas tran samp_fall when v(samp)=$&v_mid fall=2
meas tran samp_90 when v(samp)=$&v_90 fall=2
meas tran samp_10 when v(samp)=$&v_10 fall=2
meas tran ref_edge when v(ref_in)=$&v_mid rise=2
meas tran gate_fall when v(gate)=$&v_mid fall=2
meas tran gate_rise when v(gate)=$&v_mid rise=2
meas tran gate_next_fall when v(gate)=$&v_mid fall=3
meas tran samp_next_rise when v(samp)=$&v_mid rise=3
meas tran ref_clk_rise when v(ref_clk)=$&v_mid rise=2
meas tran samp_b_rise when v(samp_b)=$&v_mid rise=2
meas tran supply_avg avg i(vdd_ref) from=11n to=21n
let failures = 0
foreach name samp_rise samp_fall samp_90 samp_10 ref_edge gate_fall gate_rise gate_next_fall samp_next_rise ref_clk_rise samp_b_rise
  if $name < 0
    let failures = failures + 1
  end
end
if supply_avg > 0
  let failures = failures + 1
end
let samp_width_ps = (samp_fall - samp_rise)*1e12
let samp_fall_time_ps = (samp_10 - samp_90)*1e12
let sample_delay_ps = (samp_fall - ref_edge)*1e12
let gate_start_ps = (gate_rise - samp_fall)*1e12
let gate_width_ns = (gate_next_fall - gate_rise)*1e9
let gate_lead_ps = (samp_next_rise - gate_next_fall)*1e12
let ref_clk_delay_ps = (ref_clk_rise - ref_edge)*1e12
* the dummies must turn on after the switches open, and soon after
let dummy_lag_ps = (samp_b_rise - samp_fall)*1e12
let current_ua = -supply_avg*1e6
echo "samp_width_ps = $&samp_width_ps"
echo "samp_fall_time_ps = $&samp_fall_time_ps"
echo "sample_delay_ps = $&sample_delay_ps"
echo "gate_start_ps = $&gate_start_ps"
echo "gate_width_ns = $&gate_width_ns"
echo "gate_lead_ps = $&gate_lead_ps"
echo "ref_clk_delay_ps = $&ref_clk_delay_ps"
echo "dummy_lag_ps = $&dummy_lag_ps"
echo "current_ua = $&current_ua"
echo "failures = $&failures"
.endc
.end
