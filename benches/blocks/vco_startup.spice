VCO start-up and regulated swing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/coil.spice
.include ../../circuits/vco_core.spice
.include ../../circuits/vco_bank.spice
.include ../../circuits/bias_gen.spice
.temp 27
.param vdd=1.8

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
* bias_gen has its own supply, so Vdd carries the core current alone
Vddbias vddbias 0 {vdd}
Vtune vtune 0 0.9
Ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
Ren en_drive en 1k
* Band 4 through the start-up and the steady window, then up to band 0 and down to band 7
Vb0 b0 0 pwl(0 0 800n 0 800.1n {vdd})
Vb1 b1 0 pwl(0 0 800n 0 800.1n {vdd})
Vb2 b2 0 pwl(0 {vdd} 700n {vdd} 700.1n 0 800n 0 800.1n {vdd})
Xbias vddbias 0 en ib_vco ib_buf ib_pump ib_cp vvar0 vvar1 vvar2 vvar3 bias_gen
* Outputs for the other blocks end in diodes
XLbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* TANK
Xcore vdd 0 en p n ib_vco vco_core
Xbank p n vtune b0 b1 b2 vvar0 vvar1 vvar2 vvar3 0 vco_bank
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
tran 6.25p 900n 0 6.25p
set filetype=binary
write vco_startup.raw time v(en) v(p) v(n) i(Vdd) v(b0) v(b1) v(b2)

* STEADY WINDOW BEFORE THE FIRST BAND CHANGE
let vdiff = v(p)-v(n)
meas tran swing_max max vdiff from=600n to=700n
meas tran swing_min min vdiff from=600n to=700n
let swing_vpk = (swing_max-swing_min)/2
print swing_vpk
let vcm = (v(p)+v(n))/2
meas tran tank_dc_v avg vcm from=600n to=700n
meas tran i_core avg i(Vdd) from=600n to=700n
let core_ma = -i_core*1e3
print core_ma
meas tran gn_min min v(xcore.gn) from=600n to=700n
meas tran gn_max max v(xcore.gn) from=600n to=700n
.endc
.end
