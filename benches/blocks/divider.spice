divider chain bench, clk_buf to div32 from the tank stand-in
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/clk_buf.spice
.include ../../circuits/div_tspc.spice
.include ../../circuits/div8.spice

.param supply=1.8 freq=3.2g phase=0 release=1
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
Vp tank_p 0 sin(0.9 0.4 {freq} 0 0 {phase})
Vn tank_n 0 sin(0.9 0.4 {freq} 0 0 {phase + 180})
Rp tank_p p 200
Rn tank_n n 200

* CHAIN
Xbuf vdd_buf 0 p n clk_out clk_div ib_buf clk_buf
Cadc clk_out 0 200f $ ADC clock load
Xtspc1 vdd_tspc1 0 clk_div half reset div_tspc
Xtspc2 vdd_tspc2 0 half quarter reset div_tspc
Xdiv8 vdd_div8 0 quarter div32 reset div8
Cdiv32 div32 0 20f $ pfd_dz input and control logic, estimate

* REALIGN
* High for one reference period from release - 10 ns, as the logic's flop drives it. The
* divide runs hold it low, since release is then long after the run ends.
Vreset reset 0 pwl(0 0 {release - 10n} 0 {release - 9.98n} {supply} {release} {supply} {release + 20p} 0)
Creset reset 0 30f $ wire to the five stages and pfd_dz, estimate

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

* The reference rises at 30, 40 and 50 ns and the logic releases realign 0.3 ns after the edge
* at 40 ns. Four tank phases put the release at four points of the VCO period, so their mean
* is the centre of the spread that the phase of the release gives.
alterparam freq=3.2e9
alterparam release=40.3n
set offset_sum = 0
set offset_low = 1
set offset_high = -1
foreach degrees 0 90 180 270
  alterparam phase=$degrees
  reset
  tran 1p 56n 0 5p
  let v_mid = 0.5 * vecmax(v(vdd_buf))
  set v_mid = $&v_mid
  meas tran t_held when v(div32)=$v_mid rise=1 td=30.6n
  meas tran t_realign when v(div32)=$v_mid rise=1 td=40.3n
  let offset = t_realign - 50n
  let held_ns = 1e9 * (t_held - 30n)
  let offset_ps = 1e12 * offset
  let sum = $offset_sum + offset
  let low = offset lt $offset_low ? offset : $offset_low
  let high = offset gt $offset_high ? offset : $offset_high
  set offset_sum = $&sum
  set offset_low = $&low
  set offset_high = $&high
  echo "phase_deg = $degrees"
  echo "first_edge_after_hold_ns = $&held_ns"
  echo "realign_offset_ps = $&offset_ps"
end
let offset_mean_ps = 1e12 * $offset_sum / 4
let offset_spread_ps = 1e12 * ($offset_high - $offset_low)
echo "realign_offset_mean_ps = $&offset_mean_ps"
echo "realign_offset_spread_ps = $&offset_spread_ps"
.endc
.end
