VCO core Gm.Rp against the tank of the lowest band
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/coil.spice
.include ../../circuits/vco_core.spice
.include ../../circuits/vco_bank.spice
.include ../../circuits/bias_gen.spice
.temp 27
.param vdd=1.8

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddbias vddbias 0 {vdd}
Ven en 0 {vdd}
Vtune vtune 0 {vdd/2}
Vhigh high 0 {vdd}
Xbias vddbias 0 en ib_osc ib_buf ib_pump ib_cp vvar0 vvar1 vvar2 vvar3 bias_gen
* Outputs for the other blocks end in diodes
XLbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* OSCILLATOR IN BAND 0
* Its settled transient gives the regulated class-C bias and tank level.
Xcore vdd 0 en p n ib_osc vco_core
Xbank p n vtune 0 0 0 vvar0 vvar1 vvar2 vvar3 0 vco_bank
Xcoil p n 0 coil
Cload_clk_buf_p p 0 15f
Cload_clk_buf_n n 0 15f
Cload_sampler_p p 0 15f
Cload_sampler_n n 0 15f
Ikick 0 p pulse(0 50u 0.5n 5p 5p 20p 1)

* CORE AT ITS START-UP BIAS
* Each core copy has its own bias_gen, because two bias diodes on one line would halve its current.
Xbias_start vddbias 0 en ib_start ib_buf_start ib_pump_start ib_cp_start vs0 vs1 vs2 vs3 bias_gen
XLbuf_start ib_buf_start ib_buf_start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLpump_start ib_pump_start ib_pump_start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLcp_start ib_cp_start ib_cp_start 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcore_start vdd 0 en p_start n_start ib_start vco_core
Vp_start p_start 0 dc 0.9 ac 0.5
Vn_start n_start 0 dc 0.9 ac 0.5 180

* CORE AT BAND 0'S REGULATED BIAS
* The amplitude loop's output and integrator are held through 1 mH, which is a short at DC and
* open at the tank frequency, so the core's own impedance at those nodes is kept.
Xbias_held vddbias 0 en ib_held ib_buf_held ib_pump_held ib_cp_held vh0 vh1 vh2 vh3 bias_gen
XLbuf_held ib_buf_held ib_buf_held 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLpump_held ib_pump_held ib_pump_held 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLcp_held ib_cp_held ib_cp_held 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcore_held vdd 0 en p_held n_held ib_held vco_core
Vp_held p_held 0 dc 0.9 ac 0.5
Vn_held n_held 0 dc 0.9 ac 0.5 180
Vgn_held gn_hold 0 0.5
Lgn_held gn_hold xcore_held.gn 1m
Vgz_held gz_hold 0 0.5
Lgz_held gz_hold xcore_held.gz 1m

* TANK OF BAND 7 ALONE
Xbank_tank p_tank n_tank vtune high high high vvar0 vvar1 vvar2 vvar3 0 vco_bank
Xcoil_tank p_tank n_tank 0 coil
Cload_clk_buf_p_tank p_tank 0 15f
Cload_clk_buf_n_tank n_tank 0 15f
Cload_sampler_p_tank p_tank 0 15f
Cload_sampler_n_tank n_tank 0 15f
Vp_tank p_tank 0 dc 0.9 ac 0.5
Vn_tank n_tank 0 dc 0.9 ac 0.5 180

* The kit's poly resistors let the operating point settle at a tank level above the supply
* unless the tank and its feed start near their working levels.
.nodeset v(p)=1 v(n)=1 v(xcore.cm)=1 v(xcore.gpc)=0.9
.nodeset v(xcore_start.cm)=1 v(xcore_start.gpc)=0.9
.nodeset v(xcore_held.cm)=1 v(xcore_held.gpc)=0.9

.control
set num_threads=1
.options method=trap

* START-UP BIAS
op
let level_start = (v(p)+v(n))/2
alter vp_start dc = level_start
alter vn_start dc = level_start
print level_start

* SETTLED BAND 0
tran 12.5p 600n 0 12.5p
let vdiff = v(p)-v(n)
let vcm = (v(p)+v(n))/2
meas tran swing_max max vdiff from=550n to=600n
meas tran swing_min min vdiff from=550n to=600n
let swing_band0_vpk = (swing_max-swing_min)/2
print swing_band0_vpk
meas tran level_held avg vcm from=550n to=600n
meas tran gn_held avg v(xcore.gn) from=550n to=600n
meas tran gz_held avg v(xcore.gz) from=550n to=600n
meas tran gz_early avg v(xcore.gz) from=500n to=550n
let gz_drift_mv = (gz_held-gz_early)*1e3
print gz_drift_mv
alter vp_held dc = level_held
alter vn_held dc = level_held
alter vgn_held dc = gn_held
alter vgz_held dc = gz_held

* SMALL SIGNAL
ac lin 601 2.4g 3.9g
let y_tank = -(i(vp_tank)-i(vn_tank))/2
let y_start = -(i(vp_start)-i(vn_start))/2
let y_held = -(i(vp_held)-i(vn_held))/2
let b_tank = imag(y_tank)
let g_tank = real(y_tank)
let g_start = real(y_start)
let g_held = real(y_held)
meas ac f_tank when b_tank=0 rise=1
meas ac g_tank_f find g_tank at=f_tank
meas ac g_start_f find g_start at=f_tank
meas ac g_held_f find g_held at=f_tank
let f_tank_ghz = f_tank*1e-9
let rp_ohm = 1/g_tank_f
let gm_start_ms = -g_start_f*1e3
let gm_regulated_ms = -g_held_f*1e3
let gm_rp_start = -g_start_f/g_tank_f
let gm_rp_regulated = -g_held_f/g_tank_f
* Capacitance that the regulated core adds across p and n
let b_held = imag(y_held)
meas ac b_held_f find b_held at=f_tank
let c_core_ff = b_held_f/(2*pi*f_tank)*1e15
print f_tank_ghz rp_ohm gm_start_ms gm_regulated_ms c_core_ff
print gm_rp_start
print gm_rp_regulated
.endc
.end
