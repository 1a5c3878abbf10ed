bias_gen block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias_gen.spice
.param supply=1.8
.temp 27

* SUPPLY AND ENABLE
Vdd vdd 0 pwl(0 0 100n {supply})
Ven enable 0 pulse(0 {supply} 1u 1n 1n 3u 5u)
Ren enable en 1k

XDUT vdd 0 en ib_vco ib_buf ib_pump ib_cp vvar bias_gen

* DIODE LOADS
Vmvco ib_vco dvco 0
XLVCO dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vmbuf ib_buf dbuf 0
XLBUF dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vmpump ib_pump dpump 0
XLPUMP dpump dpump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vmcp ib_cp dcp 0
XLCP dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VARACTOR BIAS LOAD
* The probe is a varactor-like nfet_01v8 whose threshold at Vsb = vvar is read from the model.
XRVAR vvar sd 0 sky130_fd_pr__res_xhigh_po w=0.5 l=200
Csd sd 0 1p
Vmid gmid 0 {supply/2}
XPROBE sd gmid sd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OUTPUT RESISTANCE
Vdd2 vdd2 0 {supply}
Ren2 vdd2 en2 1k
XDUT2 vdd2 0 en2 o_vco o_buf o_pump o_cp vvar2 bias_gen
Vout out 0 0.7
Vovco out o_vco 0
Vobuf out o_buf 0
Vopump out o_pump 0
Vocp out o_cp 0

.control
set num_threads=1
save all @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
tran 2n 9u 0 2n

* OPERATING POINT
meas tran ivco avg i(vmvco) from=3.5u to=3.95u
meas tran ibuf avg i(vmbuf) from=3.5u to=3.95u
meas tran ipump avg i(vmpump) from=3.5u to=3.95u
meas tran icp avg i(vmcp) from=3.5u to=3.95u
meas tran vvar_on find v(vvar) at=3.95u
meas tran vth_on find @m.xprobe.msky130_fd_pr__nfet_01v8[vth] at=3.95u
meas tran isupply avg i(vdd) from=3.5u to=3.95u
meas tran dvco find v(dvco) at=3.9u
meas tran dpump find v(dpump) at=3.9u
let ib_vco_ua = ivco*1e6
let ib_buf_ua = ibuf*1e6
let ib_pump_ua = ipump*1e6
let ib_cp_ua = icp*1e6
let vvar_v = vvar_on
let vth_probe_v = vth_on
let varactor_mid_v = vvar_on + vth_on
let mid_offset_mv = (varactor_mid_v - v(gmid)[0])*1e3
let supply_ua = -isupply*1e6
let load_vco_v = dvco
let load_pump_v = dpump
print ib_vco_ua ib_buf_ua ib_pump_ua ib_cp_ua vvar_v vth_probe_v varactor_mid_v mid_offset_mv supply_ua load_vco_v load_pump_v

* DISABLED
* Averages, because trap rings on the capacitor currents once the circuit is quiet.
meas tran isupply_off avg i(vdd) from=0.5u to=0.95u
meas tran iout_off avg i(vmvco) from=0.5u to=0.95u
meas tran isupply_off2 avg i(vdd) from=5.5u to=5.95u
meas tran iout_off2 avg i(vmvco) from=5.5u to=5.95u
let off_supply_na = -isupply_off*1e9
let off_vco_na = iout_off*1e9
let off_supply_after_na = -isupply_off2*1e9
let off_vco_after_na = iout_off2*1e9
print off_supply_na off_vco_na off_supply_after_na off_vco_after_na

* START-UP
let target_vco = 0.95*ivco
let target_pump = 0.95*ipump
let target_vvar = 0.95*vvar_on
meas tran ten1 when v(en)=0.9 rise=1
meas tran ten2 when v(en)=0.9 rise=2
meas tran tvco1 when i(vmvco)=$&target_vco rise=1 td=1u
meas tran tvco2 when i(vmvco)=$&target_vco rise=1 td=6u
meas tran tpump1 when i(vmpump)=$&target_pump rise=1 td=1u
meas tran tvvar1 when v(vvar)=$&target_vvar rise=1 td=1u
meas tran tvvar2 when v(vvar)=$&target_vvar rise=1 td=6u
meas tran ivco_peak max i(vmvco) from=1u to=4u
let startup_ns = (tvco1 - ten1)*1e9
let restart_ns = (tvco2 - ten2)*1e9
let startup_pump_ns = (tpump1 - ten1)*1e9
let startup_vvar_ns = (tvvar1 - ten1)*1e9
let restart_vvar_ns = (tvvar2 - ten2)*1e9
let overshoot_pct = (ivco_peak/ivco - 1)*100
print startup_ns restart_ns startup_pump_ns startup_vvar_ns restart_vvar_ns overshoot_pct

* OUTPUT RESISTANCE
dc vout 0.4 1.0 0.05
meas dc vco_low find i(vovco) at=0.4
meas dc vco_high find i(vovco) at=1.0
meas dc buf_low find i(vobuf) at=0.4
meas dc buf_high find i(vobuf) at=1.0
meas dc pump_low find i(vopump) at=0.4
meas dc pump_high find i(vopump) at=1.0
meas dc cp_low find i(vocp) at=0.4
meas dc cp_high find i(vocp) at=1.0
let ib_vco_drop_pct = (vco_low - vco_high)/vco_low*100
let ib_buf_drop_pct = (buf_low - buf_high)/buf_low*100
let ib_pump_drop_pct = (pump_low - pump_high)/pump_low*100
let ib_cp_drop_pct = (cp_low - cp_high)/cp_low*100
let rout_vco_mohm = 0.6/(vco_high - vco_low)/1e6
let rout_pump_mohm = 0.6/(pump_high - pump_low)/1e6
print ib_vco_drop_pct ib_buf_drop_pct ib_pump_drop_pct ib_cp_drop_pct rout_vco_mohm rout_pump_mohm
.endc
.end
