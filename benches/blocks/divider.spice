divider chain bench, clk_buf to div32 from the tank stand-in
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/clk_buf.spice
.include ../../circuits/div_tspc.spice
.include ../../circuits/div8.spice

.param supply=1.8 freq=3.2g
.temp 27
.options method=trap

* SUPPLIES AND BIAS
* Every supply ramps up from zero so the dividers start from power-up.
Vbuf vdd_buf 0 pwl(0 0 1n {supply})
Vtspc1 vdd_tspc1 0 pwl(0 0 1n {supply})
Vtspc2 vdd_tspc2 0 pwl(0 0 1n {supply})
Vdiv8 vdd_div8 0 pwl(0 0 1n {supply})
Ibias 0 ib_buf 20u

* TANK STAND-IN
Vp tank_p 0 sin(0.9 0.4 {freq})
Vn tank_n 0 sin(0.9 0.4 {freq} 0 0 180)
Rp tank_p p 200
Rn tank_n n 200

* CHAIN
Xbuf vdd_buf 0 p n clk_out clk_div ib_buf clk_buf
Cadc clk_out 0 200f $ ADC clock load
Xtspc1 vdd_tspc1 0 clk_div half div_tspc
Xtspc2 vdd_tspc2 0 half quarter div_tspc
Xdiv8 vdd_div8 0 quarter div32 div8
Cdiv32 div32 0 20f $ pfd_dz input and control logic, estimate

.control
set num_threads=1
foreach f 3.2e9 3.6e9
  alterparam freq=$f
  reset
  tran 1p 120n 0 5p
  let f_in = $f
  let period = 1 / f_in
  let v_mid = 0.5 * vecmax(v(vdd_buf))
  set v_mid = $&v_mid

  * Edges are counted after 15 ns of power-up and settling.
  meas tran t_first when v(div32)=$v_mid rise=1 td=15n
  meas tran t_last when v(div32)=$v_mid rise=9 td=15n
  let div_ratio = (t_last - t_first) / (8 * period)
  let f_div32_mhz = 1e-6 * 8 / (t_last - t_first)

  * Rising edges of div32 in exactly 256 input cycles
  let window_start = t_first - 0.5 * 32 * period
  let window_end = window_start + 256 * period
  set window_start = $&window_start
  set window_end = $&window_end
  let above = v(div32) gt $v_mid
  let count = length(above)
  let steps = above[1,count-1] - above[0,count-2]
  let times = time[1,count-1]
  let inside = (times ge $window_start) * (times lt $window_end)
  let edges = length(steps) * mean((steps gt 0) * inside)

  meas tran i_buf avg i(vbuf) from=$&t_first to=$&t_last
  meas tran i_tspc1 avg i(vtspc1) from=$&t_first to=$&t_last
  meas tran i_tspc2 avg i(vtspc2) from=$&t_first to=$&t_last
  meas tran i_div8 avg i(vdiv8) from=$&t_first to=$&t_last
  let f_ghz = f_in / 1e9
  let i_buf_ma = -1e3 * i_buf
  let i_tspc1_ma = -1e3 * i_tspc1
  let i_tspc2_ma = -1e3 * i_tspc2
  let i_div8_ma = -1e3 * i_div8
  echo "f_in_ghz = $&f_ghz"
  echo "div_ratio = $&div_ratio"
  echo "f_div32_mhz = $&f_div32_mhz"
  echo "div32_edges_in_256_cycles = $&edges"
  echo "i_buf_ma = $&i_buf_ma"
  echo "i_tspc1_ma = $&i_tspc1_ma"
  echo "i_tspc2_ma = $&i_tspc2_ma"
  echo "i_div8_ma = $&i_div8_ma"
end
.endc
.end
