clk_buf bench, tank stand-in at 3.2 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/clk_buf.spice
.include ../../circuits/div_tspc.spice

.param supply=1.8 freq=3.2g
.csparam supply={supply} freq={freq}
.temp 27
.options method=trap

* SUPPLIES AND BIAS
Vbuf vdd_buf 0 {supply}
Vdiv vdd_div 0 {supply}
Ibias 0 ib_buf 20u

* TANK STAND-IN
Vp tank_p 0 dc 0.9 ac 1 sin(0.9 0.4 {freq})
Vn tank_n 0 dc 0.9 ac 1 180 sin(0.9 0.4 {freq} 0 0 180)
Rp tank_p p 200
Rn tank_n n 200

* BUFFER AND LOADS
Xbuf vdd_buf 0 p n clk_out clk_div ib_buf clk_buf
Cadc clk_out 0 200f $ ADC clock load
Xdiv1 vdd_div 0 clk_div half 0 div_tspc
Xdiv2 vdd_div 0 half quarter 0 div_tspc

.control
set num_threads=1
let period = 1 / freq
let omega = 2 * pi * freq

* SMALL-SIGNAL INPUT CAPACITANCE
ac lin 1 3.2g 3.2g
let y_in = (1 - v(p)) / (200 * v(p))
let c_in_ff = 1e15 * imag(y_in) / (2 * pi * 3.2e9)
echo "c_in_ff = $&c_in_ff"

* TRANSIENT
tran 1p 16n 0 5p
let t_start = 12n
let t_end = t_start + 10 * period
let v_mid = supply / 2
let v_20 = 0.2 * supply
let v_80 = 0.8 * supply
let vd = v(p) - v(n)
meas tran t_in when vd=0 rise=1 td=$&t_start
meas tran t_out when v(clk_out)=$&v_mid rise=1 td=$&t_start
meas tran t_fall when v(clk_out)=$&v_mid fall=1 td=$&t_out
meas tran t_next when v(clk_out)=$&v_mid rise=2 td=$&t_start
meas tran rise_20 when v(clk_out)=$&v_20 rise=1 td=$&t_start
meas tran rise_80 when v(clk_out)=$&v_80 rise=1 td=$&rise_20
meas tran fall_80 when v(clk_out)=$&v_80 fall=1 td=$&t_start
meas tran fall_20 when v(clk_out)=$&v_20 fall=1 td=$&fall_80
meas tran i_supply avg i(vbuf) from=$&t_start to=$&t_end
meas tran v_min min v(clk_out) from=$&t_start to=$&t_end
meas tran v_max max v(clk_out) from=$&t_start to=$&t_end
meas tran quarter_1 when v(quarter)=$&v_mid rise=1 td=$&t_start
meas tran quarter_2 when v(quarter)=$&v_mid rise=2 td=$&t_start

let rise_ps = 1e12 * (rise_80 - rise_20)
let fall_ps = 1e12 * (fall_20 - fall_80)
let duty_pct = 100 * (t_fall - t_out) / (t_next - t_out)
let i_buf_ma = -1e3 * i_supply
let delay = t_out - t_in
let delay_ps = 1e12 * (delay - period * floor(delay / period))
let quarter_ratio = (quarter_2 - quarter_1) / period
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "i_buf_ma = $&i_buf_ma"
echo "delay_ps = $&delay_ps"
echo "clk_out_min_v = $&v_min"
echo "clk_out_max_v = $&v_max"
echo "quarter_ratio = $&quarter_ratio"

* Large-signal input capacitance from the fundamental at p over ten cycles
set t_start = $&t_start
set t_end = $&t_end
set omega = $&omega
linearize v(p) v(tank_p)
let window = (time ge $t_start) * (time lt $t_end)
let rotate = window * (cos($omega * time) - j(sin($omega * time)))
let i_1 = mean((v(tank_p) - v(p)) / 200 * rotate)
let v_1 = mean((v(p) - 0.9) * rotate)
let c_large_ff = 1e15 * imag(i_1 / v_1) / $omega

echo "c_large_ff = $&c_large_ff"
.endc
.end
