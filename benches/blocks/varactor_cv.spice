Coupled varactor C-V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/vco_bank.spice
.temp 27

* Tank held at its DC level with a 1 V differential AC drive
Vp p 0 dc 0.9 ac 0.5
Vn n 0 dc 0.9 ac 0.5 180
Vtune vtune 0 0.9
Vvar vbias 0 0.3
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Xbank p n vtune b0 b1 b2 vbias 0 vco_bank

.control
set num_threads=1
.options method=trap
let vt = vector(36)*0.05 + 0.05
let cdiff = vector(36)
let k = 0
while k < 36
  alter Vtune dc = vt[k]
  ac lin 1 3.2e9 3.2e9
  let cdiff[k] = -imag(i(Vp))/(2*pi*3.2e9)*1e15
  destroy ac1
  let k = k + 1
end
print vt cdiff
let cmin = cdiff[0]
let cmax = cdiff[35]
let cmid = (cmin+cmax)/2
let k = 0
let midpoint_v = 0
while k < 35
  if cdiff[k] < cmid
    if cdiff[k+1] >= cmid
      let midpoint_v = vt[k] + 0.05*(cmid-cdiff[k])/(cdiff[k+1]-cdiff[k])
    end
  end
  let k = k + 1
end
let cvar_min_ff = cmin
let cvar_max_ff = cmax
print cvar_min_ff cvar_max_ff midpoint_v
let c_035 = cdiff[6]
let c_145 = cdiff[28]
let span_window_ff = c_145 - c_035
let slope_mid_ff_per_v = (cdiff[18]-cdiff[16])/0.1
print c_035 c_145 span_window_ff slope_mid_ff_per_v
.endc
.end
