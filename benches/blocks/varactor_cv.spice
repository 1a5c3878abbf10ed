Sectioned varactor C-V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/vco_bank.spice
.temp 27

* Tank held at its DC level with a 1 V differential AC drive. The section biases are the
* bias_gen outputs at tt (benches/blocks/bias_gen.spice prints them).
Vp p 0 dc 0.9 ac 0.5
Vn n 0 dc 0.9 ac 0.5 180
Vtune vtune 0 0.9
Vvar0 vvar0 0 0.045
Vvar1 vvar1 0 0.25
Vvar2 vvar2 0 0.455
Vvar3 vvar3 0 0.655
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Xbank p n vtune b0 b1 b2 vvar0 vvar1 vvar2 vvar3 0 vco_bank

.control
set num_threads=1
let vt = vector(45)*0.025 + 0.35
let cdiff = vector(45)
let k = 0
while k < 45
  alter Vtune dc = vt[k]
  ac lin 1 3.2e9 3.2e9
  let cdiff[k] = -imag(i(Vp))/(2*pi*3.2e9)*1e15
  destroy ac1
  let k = k + 1
end
print vt cdiff

* SPAN AND SLOPE
* Small-signal slope in fF/V. The tank swing averages the C-V over about 0.3 V, so the
* large-signal slope that sets Kvco is flatter than this.
let span_window_ff = cdiff[44] - cdiff[0]
let slope_low_ff_per_v = (cdiff[14]-cdiff[10])/0.1
let slope_mid_ff_per_v = (cdiff[24]-cdiff[20])/0.1
let slope_high_ff_per_v = (cdiff[34]-cdiff[30])/0.1
print span_window_ff slope_low_ff_per_v slope_mid_ff_per_v slope_high_ff_per_v
.endc
.end
