VCO tuning over the eight bands, quick tt check with estimated loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/coil.spice
.include ../../circuits/vco_core.spice
.include ../../circuits/vco_bank.spice
.include ../../circuits/bias_gen.spice
.temp 27

* SUPPLIES AND BIAS
Vdd vdd 0 1.8
Ven en 0 1.8
Xbias vdd 0 en ib_vco ib_buf ib_pump ib_cp vvar0 vvar1 vvar2 vvar3 bias_gen
* outputs for the other blocks end in diodes
XLbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
* Staircase 0.35 0.625 0.85 0.9 0.95 1.175 1.45 V, the first step long enough for start-up
Vtune vtune 0 pwl(0 0.35 200n 0.35 201n 0.625 260n 0.625 261n 0.85 320n 0.85 321n 0.9
+ 380n 0.9 381n 0.95 440n 0.95 441n 1.175 500n 1.175 501n 1.45 560n 1.45)

* TANK
Xcore vdd 0 en p n ib_vco vco_core
Xbank p n vtune b0 b1 b2 vvar0 vvar1 vvar2 vvar3 0 vco_bank
Xcoil p n 0 coil
* Estimated inputs of clk_buf and the sampler, 15 fF a side each. The signoff bench
* (benches/tune.py) loads the tank with the real blocks instead.
Cload_clk_buf_p p 0 15f
Cload_clk_buf_n n 0 15f
Cload_sampler_p p 0 15f
Cload_sampler_n n 0 15f
* A 50 uA, 20 ps kick stands in for the noise that starts a real oscillator
Ikick 0 p pulse(0 50u 1n 5p 5p 20p 1)

.options method=trap klu
.control
set num_threads=1
compose bit0 values 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1
compose vsteps values 0.35 0.625 0.85 0.9 0.95 1.175 1.45
compose tends values 200n 260n 320n 380n 440n 500n 560n
let freq = vector(56)
let c = 0
while c < 8
  let v0 = bit0[c]*1.8
  let v1 = bit1[c]*1.8
  let v2 = bit2[c]*1.8
  alter Vb0 dc = $&v0
  alter Vb1 dc = $&v1
  alter Vb2 dc = $&v2
  tran 6.25p 560n 0 6.25p
  let vdiff = v(p)-v(n)
  let s = 0
  while s < 7
    let ws = tends[s] - 9.5n
    meas tran ta when vdiff=0 rise=1 from=$&ws
    meas tran tb when vdiff=0 rise=25 from=$&ws
    let freq[c*7+s] = 24/(tb-ta)/1e9
    let ta = 0
    let tb = 0
    let s = s + 1
  end
  destroy all
  let c = c + 1
end

* BANDS
let fmin_ghz = 100
let fmax_ghz = 0
let c = 0
while c < 8
  let f_hi = freq[c*7]
  let f_mid = freq[c*7+3]
  let f_lo = freq[c*7+6]
  let kvco_mhz_per_v = (freq[c*7+4]-freq[c*7+2])/0.1*1e3
  echo band $&c fmax_ghz $&f_hi f_0v9_ghz $&f_mid fmin_ghz $&f_lo kvco_0v9_mhz_per_v $&kvco_mhz_per_v
  if f_lo < fmin_ghz
    let fmin_ghz = f_lo
  end
  if f_hi > fmax_ghz
    let fmax_ghz = f_hi
  end
  let c = c + 1
end
print fmin_ghz fmax_ghz

* OVERLAP
let overlap_pct = 1000
let c = 0
while c < 7
  let span_a = freq[c*7] - freq[c*7+6]
  let span_b = freq[c*7+7] - freq[c*7+13]
  let narrow = span_a
  if span_b < span_a
    let narrow = span_b
  end
  let shared = freq[c*7+7] - freq[c*7+6]
  let pct = 100*shared/narrow
  let step_pct = 100*(freq[c*7+3]-freq[c*7+10])/freq[c*7+10]
  let span_pct = 100*span_a/freq[c*7+3]
  echo bands $&c and next overlap_pct $&pct step_pct $&step_pct span_pct $&span_pct
  if pct < overlap_pct
    let overlap_pct = pct
  end
  let c = c + 1
end
print overlap_pct

* KVCO AT 0.9 V
let kvco_0v9_mhz_per_v = 0
let c = 0
while c < 8
  let kvco_0v9_mhz_per_v = kvco_0v9_mhz_per_v + (freq[c*7+4]-freq[c*7+2])/0.1*1e3/8
  let c = c + 1
end
print kvco_0v9_mhz_per_v

* 3.2 GHZ POINT NEAREST MID-WINDOW
let best_band = -1
let best_vtune = 0
let best_kvco_mhz_per_v = 0
let best_distance = 10
let c = 0
while c < 8
  let s = 0
  while s < 6
    let fa = freq[c*7+s]
    let fb = freq[c*7+s+1]
    if fa >= 3.2
      if fb < 3.2
        let vx = vsteps[s] + (vsteps[s+1]-vsteps[s])*(fa-3.2)/(fa-fb)
        let distance = abs(vx-0.9)
        if distance < best_distance
          let best_distance = distance
          let best_band = c
          let best_vtune = vx
          let best_kvco_mhz_per_v = (fb-fa)/(vsteps[s+1]-vsteps[s])*1e3
        end
      end
    end
    let s = s + 1
  end
  let c = c + 1
end
print best_band best_vtune best_kvco_mhz_per_v
.endc
.end
