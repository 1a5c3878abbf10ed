gm_pump output resistance over the control window
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/gm_pump.spice

* SUPPLIES
Vdd vdd 0 1.8
Ibias vdd ib_pump 5u

* HELD SAMPLE AT ZERO AND WINDOW OPEN
Vsp sp 0 0.9
Vsn sn 0 0.9
Vgate gate 0 1.8
Ven en 0 1.8
Vgear gear 0 0
Vout out 0 0.9
Xpump vdd 0 sp sn gate en gear out ib_pump gm_pump

.options method=trap

.control
set num_threads=1
setplot const
let rout_min_normal = 1e30
let rout_min_gear = 1e30
let rout_min_closed = 1e30
let offset_max_normal = 0
let offset_max_gear = 0
foreach celsius 27 110
  option temp=$celsius
  alter vgear dc=0
  alter vgate dc=1.8
  dc vout 0.35 1.45 0.01
  let iout = i(vout)
  let rout = abs(1/deriv(iout))/1e6
  let rmin = -1
  let offset = 1
  meas dc rmin min rout
  meas dc offset find iout at=0.9
  let offset_na = offset*1e9
  echo "rout_min_mohm_normal_t$celsius = $&rmin"
  echo "offset_na_normal_t$celsius = $&offset_na"
  let const.rout_min_normal = min(const.rout_min_normal, rmin)
  let const.offset_max_normal = max(const.offset_max_normal, abs(offset_na))
  alter vgate dc=0
  dc vout 0.35 1.45 0.01
  let iout = i(vout)
  let rout = abs(1/deriv(iout))/1e6
  let rmin_off = -1
  meas dc rmin_off min rout
  let const.rout_min_closed = min(const.rout_min_closed, rmin_off)
  alter vgear dc=1.8
  alter vgate dc=1.8
  dc vout 0.35 1.45 0.01
  let iout = i(vout)
  let rout = abs(1/deriv(iout))/1e6
  let rmin = -1
  let offset = 1
  meas dc rmin min rout
  meas dc offset find iout at=0.9
  let offset_na = offset*1e9
  echo "rout_min_mohm_gear_t$celsius = $&rmin"
  echo "offset_na_gear_t$celsius = $&offset_na"
  let const.rout_min_gear = min(const.rout_min_gear, rmin)
  let const.offset_max_gear = max(const.offset_max_gear, abs(offset_na))
  alter vgate dc=0
  dc vout 0.35 1.45 0.01
  let iout = i(vout)
  let rout = abs(1/deriv(iout))/1e6
  let rmin_off = -1
  meas dc rmin_off min rout
  let const.rout_min_closed = min(const.rout_min_closed, rmin_off)
end
setplot const
* a failed measure leaves rmin at -1 or the offset at 1 A
let failures = 0
if rout_min_normal < 0
  let failures = failures + 1
end
if rout_min_gear < 0
  let failures = failures + 1
end
if rout_min_closed < 0
  let failures = failures + 1
end
if offset_max_normal > 1e6
  let failures = failures + 1
end
if offset_max_gear > 1e6
  let failures = failures + 1
end
echo "rout_min_mohm = $&rout_min_normal"
echo "rout_min_gear_mohm = $&rout_min_gear"
echo "rout_min_window_closed_mohm = $&rout_min_closed"
echo "offset_max_na = $&offset_max_normal"
echo "offset_max_gear_na = $&offset_max_gear"
echo "failures = $&failures"
.endc
.end
