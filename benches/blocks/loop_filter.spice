loop_filter block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/loop_filter.spice

Vdd vdd 0 1.8
Vgear gear 0 0
Vpreset preset 0 0
Xfilter vdd 0 vtune c1 preset gear loop_filter

* 1 A test current into vtune, held at its bias through 1 Gohm
Iac 0 vtune dc 0 ac 1
Vhold hold 0 0.9
Rhold hold vtune 1G

* start voltage on c1, released at 5 ns
Vstart start 0 0.35
Vrelease release 0 pwl(0 1 5n 1 5.1n 0)
Sstart start c1 release 0 release_switch
.model release_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=trap
.control
set num_threads=1

* IMPEDANCE AT VTUNE
alter Vrelease pwl = [ 0 0 1 0 ]
foreach g 0 1.8
  alter Vgear dc=$g
  if $g = 0
    set tag = normal
  else
    set tag = gear
  end
  foreach v 0.35 0.9 1.45
    alter Vhold dc=$v
    if $v < 0.5
      set at = _v035
    else
      if $v < 1
        set at = _v090
      else
        set at = _v145
      end
    end
    ac dec 200 1k 1g
    let zmag = mag(v(vtune))
    let zph = 180/pi*cph(v(vtune))
    meas ac zlow find zmag at=1k
    meas ac f45rise when zph=-45 rise=1
    meas ac f45fall when zph=-45 fall=1
* zero and pole from the two -45 degree crossings, refined for their interaction
    let fz = f45rise
    let fp = f45fall
    let k = 0
    while k < 6
      let fz = f45rise/tan(pi/4 + atan(f45rise/fp))
      let fp = f45fall/tan(atan(f45fall/fz) - pi/4)
      let k = k + 1
    end
    let fzero_khz = fz/1e3
    let fpole_mhz = fp/1e6
    let ctotal_pf = 1e12/(2*pi*1e3*zlow)
    echo "fzero_khz_$tag$at = $&fzero_khz"
    echo "fpole_mhz_$tag$at = $&fpole_mhz"
    echo "ctotal_pf_$tag$at = $&ctotal_pf"
    set fz_$tag$at = "$&fz"
  end
end
let zero_ratio = $fz_gear_v035 / $fz_normal_v035
echo "zero_ratio_v035 = $&zero_ratio"
let zero_ratio = $fz_gear_v090 / $fz_normal_v090
echo "zero_ratio_v090 = $&zero_ratio"
let zero_ratio = $fz_gear_v145 / $fz_normal_v145
echo "zero_ratio_v145 = $&zero_ratio"

* LEAKAGE, PRESET LOW
alter Rhold = 1e-3
foreach g 0 1.8
  alter Vgear dc=$g
  if $g = 0
    set tag = normal
  else
    set tag = gear
  end
  foreach v 0.35 1.45
    alter Vhold dc=$v
    op
    let leak_pa = -i(Vhold)*1e12
    let idd_pa = -i(Vdd)*1e12
    if $v < 0.9
      set at = _v035
    else
      set at = _v145
    end
    echo "leak_pa_$tag$at = $&leak_pa"
    echo "idd_idle_pa_$tag$at = $&idd_pa"
  end
end

* PRESET SETTLING
alter Rhold = 1G
alter Vgear dc=0
alter Vhold dc=0.9
alter Vpreset pwl = [ 0 0 10n 0 10.1n 1.8 3.01u 1.8 3.0101u 0 ]
alter Vrelease pwl = [ 0 1 5n 1 5.1n 0 ]
foreach start 0.35 1.45
  alter Vstart dc=$start
  tran 1n 3.5u 0 1n
  meas tran vtune_end find v(vtune) at=3u
  meas tran c1_end find v(c1) at=3u
  let vlo = c1_end - 0.001
  let vhi = c1_end + 0.001
  if $start < 0.9
    meas tran tcross when v(c1)=$&vlo rise=1
    set at = _v035
  else
    meas tran tcross when v(c1)=$&vhi fall=1
    set at = _v145
  end
  let settle_ns = (tcross - 10.1e-9)*1e9
  meas tran idd_preset avg i(Vdd) from=2.5u to=3u
  meas tran idd_after avg i(Vdd) from=3.3u to=3.5u
  let idd_preset_ua = -idd_preset*1e6
  let idd_after_na = -idd_after*1e9
  echo "preset_vtune_from$at = $&vtune_end"
  echo "preset_c1_from$at = $&c1_end"
  echo "preset_settle_1mv_ns_from$at = $&settle_ns"
  echo "idd_preset_ua_from$at = $&idd_preset_ua"
  echo "idd_after_preset_na_from$at = $&idd_after_na"
end
.endc
.end
