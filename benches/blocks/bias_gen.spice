bias_gen block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias_gen.spice
.param supply=1.8
.temp 27

* SUPPLY AND ENABLE
Vdd vdd 0 pwl(0 0 100n {supply})
Ven enable 0 pulse(0 {supply} 1u 1n 1n 3u 5u)
Ren enable en 1k

XDUT vdd 0 en ib_vco ib_buf ib_pump ib_cp vvar0 vvar1 vvar2 vvar3 bias_gen

* DIODE LOADS
Vmvco ib_vco dvco 0
XLVCO dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vmbuf ib_buf dbuf 0
XLBUF dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vmpump ib_pump dpump 0
XLPUMP dpump dpump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vmcp ib_cp dcp 0
XLCP dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VARACTOR BIAS LOADS
* Each output feeds one section of a side through its own feed resistor, as in the bank.
* A 1 uA current pulse into vvar0 at 3.5 us and out of vvar3 at 3.7 us reads their
* output resistance in both directions.
XRF0 vvar0 f0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1.37
XRF3 vvar3 f3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1.76
XCF0 f0 0 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
XCF3 f3 0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
Iin0 0 vvar0 pulse(0 1u 3.5u 1n 1n 100n 10u)
Iout3 vvar3 0 pulse(0 1u 3.7u 1n 1n 100n 10u)

* OUTPUT RESISTANCE OF THE MIRRORS
Vdd2 vdd2 0 {supply}
Ren2 vdd2 en2 1k
XDUT2 vdd2 0 en2 o_vco o_buf o_pump o_cp w0 w1 w2 w3 bias_gen
Vout out 0 0.7
Vovco out o_vco 0
Vobuf out o_buf 0
Vopump out o_pump 0
Vocp out o_cp 0

* SUPPLY SENSITIVITY
* A third copy 50 mV above the first, with the same ramp and enable. A copy held enabled from
* the operating point can sit in the reference's zero-current state, as at ss with res low.
Vdd3 vdd3 0 pwl(0 0 100n {supply+0.05})
Ven3 enable3 0 pulse(0 {supply+0.05} 1u 1n 1n 3u 5u)
Ren3 enable3 en3 1k
XDUT3 vdd3 0 en3 p_vco p_buf p_pump p_cp u0 u1 u2 u3 bias_gen
Vout3 out3 0 0.7
Vpvco out3 p_vco 0
Vpbuf out3 p_buf 0
Vppump out3 p_pump 0
Vpcp out3 p_cp 0

.control
set num_threads=1
tran 1n 9u 0 1n

* OPERATING POINT
meas tran ivco avg i(vmvco) from=3.3u to=3.45u
meas tran ibuf avg i(vmbuf) from=3.3u to=3.45u
meas tran ipump avg i(vmpump) from=3.3u to=3.45u
meas tran icp avg i(vmcp) from=3.3u to=3.45u
meas tran isupply avg i(vdd) from=3.3u to=3.45u
meas tran v0 find v(vvar0) at=3.45u
meas tran v1 find v(vvar1) at=3.45u
meas tran v2 find v(vvar2) at=3.45u
meas tran v3 find v(vvar3) at=3.45u
let ib_vco_ua = ivco*1e6
let ib_buf_ua = ibuf*1e6
let ib_pump_ua = ipump*1e6
let ib_cp_ua = icp*1e6
let supply_ua = -isupply*1e6
let vvar0_v = v0
let vvar1_v = v1
let vvar2_v = v2
let vvar3_v = v3
let spacing_low_mv = (v1-v0)*1e3
let spacing_mid_mv = (v2-v1)*1e3
let spacing_high_mv = (v3-v2)*1e3
print ib_vco_ua ib_buf_ua ib_pump_ua ib_cp_ua supply_ua
print vvar0_v vvar1_v vvar2_v vvar3_v spacing_low_mv spacing_mid_mv spacing_high_mv

* STIFFNESS
meas tran v0_pushed find v(vvar0) at=3.59u
meas tran v3_pulled find v(vvar3) at=3.79u
let rout_vvar0_in_kohm = (v0_pushed - v0)/1u/1e3
let rout_vvar3_out_kohm = (v3 - v3_pulled)/1u/1e3
print rout_vvar0_in_kohm rout_vvar3_out_kohm

* SUPPLY SENSITIVITY
meas tran u0_high find v(u0) at=3.45u
meas tran u3_high find v(u3) at=3.45u
let vvar0_mv_per_v = (u0_high - v0)/0.05*1e3
let vvar3_mv_per_v = (u3_high - v3)/0.05*1e3
print vvar0_mv_per_v vvar3_mv_per_v

* DISABLED
* Averages, because trap rings on the capacitor currents once the circuit is quiet.
meas tran isupply_off avg i(vdd) from=0.5u to=0.95u
meas tran iout_off avg i(vmvco) from=0.5u to=0.95u
meas tran isupply_off2 avg i(vdd) from=5.5u to=5.95u
meas tran vvar_off max v(vvar3) from=5.5u to=5.95u
let off_supply_na = -isupply_off*1e9
let off_vco_na = iout_off*1e9
let off_supply_after_na = -isupply_off2*1e9
let off_vvar3_mv = vvar_off*1e3
print off_supply_na off_vco_na off_supply_after_na off_vvar3_mv

* START-UP
* Time from enable until the output is within 0.2 mV of its settled value
let target_vco = 0.95*ivco
meas tran ten1 when v(en)=0.9 rise=1
meas tran ten2 when v(en)=0.9 rise=2
meas tran tvco1 when i(vmvco)=$&target_vco rise=1 td=1u
meas tran tvco2 when i(vmvco)=$&target_vco rise=1 td=6u
let low0 = v0 - 0.2m
let low3 = v3 - 0.2m
meas tran tv0 when v(vvar0)=$&low0 rise=last from=1u to=3.45u
meas tran tv3 when v(vvar3)=$&low3 rise=last from=1u to=3.45u
let startup_ns = (tvco1 - ten1)*1e9
let restart_ns = (tvco2 - ten2)*1e9
let settle_vvar0_ns = (tv0 - ten1)*1e9
let settle_vvar3_ns = (tv3 - ten1)*1e9
print startup_ns restart_ns settle_vvar0_ns settle_vvar3_ns

* OUTPUT RESISTANCE
dc vout 0.4 1.0 0.05
meas dc vco_low find i(vovco) at=0.4
meas dc vco_high find i(vovco) at=1.0
meas dc pump_low find i(vopump) at=0.4
meas dc pump_high find i(vopump) at=1.0
let rout_vco_mohm = 0.6/(vco_high - vco_low)/1e6
let rout_pump_mohm = 0.6/(pump_high - pump_low)/1e6
print rout_vco_mohm rout_pump_mohm
.endc
.end
