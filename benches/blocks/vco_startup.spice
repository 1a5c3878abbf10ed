VCO start-up and regulated swing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/coil.spice
.include ../../circuits/vco_core.spice
.include ../../circuits/vco_bank.spice
.temp 27
.param supply=1.8

* SUPPLIES AND BIAS
Vdd vdd 0 {supply}
Vbiasdd vbiasdd 0 {supply}
Iib vbiasdd ib_vco 20u
Vvar vbias 0 0.3
Vtune vtune 0 0.9
Ven en_drive 0 pwl(0 0 10n 0 10.1n {supply})
Ren en_drive en 1k
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {supply}

* TANK
Xcore vdd 0 en p n ib_vco vco_core
Xbank p n vtune b0 b1 b2 vbias 0 vco_bank
Xcoil p n 0 coil
* Estimated inputs of clk_buf and the sampler, 15 fF a side each
Cload_clk_buf_p p 0 15f
Cload_clk_buf_n n 0 15f
Cload_sampler_p p 0 15f
Cload_sampler_n n 0 15f
* A 50 uA, 20 ps kick stands in for the noise that starts a real oscillator
Ikick 0 p pulse(0 50u 10.5n 5p 5p 20p 1)

.control
set num_threads=1
.options method=trap
tran 6.25p 1000n 0 6.25p
let vdiff = v(p)-v(n)
meas tran swing_vpk max vdiff from=900n to=1000n
meas tran swing_min min vdiff from=900n to=1000n
let level90 = 0.9*swing_vpk
meas tran t90 when vdiff=level90 rise=1
let startup_ns = (t90-10n)*1e9
if swing_vpk < 0.4
  echo startup_ns = failed, no regulated swing by 1 us
else
  print startup_ns
end
meas tran i_core avg i(Vdd) from=900n to=1000n
let i_core_ma = -i_core*1e3
print i_core_ma
let vcm = (v(p)+v(n))/2
meas tran tank_dc_v avg vcm from=900n to=1000n
meas tran tcross1 when vdiff=0 rise=2 from=900n
meas tran tcross2 when vdiff=0 rise=32 from=900n
let freq_ghz = 30/(tcross2-tcross1)/1e9
print freq_ghz
meas tran v_gpc avg v(xcore.gpc) from=900n to=1000n
meas tran v_gn avg v(xcore.gn) from=900n to=1000n
meas tran v_cm avg v(xcore.cm) from=900n to=1000n
meas tran v_pk avg v(xcore.pk) from=900n to=1000n
meas tran v_rp avg v(xcore.rp) from=900n to=1000n
meas tran v_cmr avg v(xcore.cmr) from=900n to=1000n
meas tran v_tail avg v(xcore.tail) from=900n to=1000n
meas tran v_pkd avg v(xcore.pkd) from=900n to=1000n
meas tran v_vp avg v(xbank.vp) from=900n to=1000n
meas tran gn_max max v(xcore.gn) from=10n to=1000n
.endc
.end
