fll_cp block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/fll_cp.spice

Vdd vdd 0 1.8
Iib vdd ib_cp 10u
Vup up 0 0
Vdn dn 0 0
Ven en 0 1.8
Vgear gear 0 0
Vtune vtune 0 0.9
Vc1 c1 0 0.9
Xpump vdd 0 up dn en gear vtune c1 ib_cp fll_cp

.options method=trap
.control
set num_threads=1

* PUMP CURRENTS
foreach g 0 1.8
  alter Vgear dc=$g
  if $g = 0
    set tag = normal
  else
    set tag = gear
  end
  foreach v 0.35 0.9 1.45
    alter Vtune dc=$v
    alter Vc1 dc=$v
    if $v < 0.5
      set at = _v035
    else
      if $v < 1
        set at = _v090
      else
        set at = _v145
      end
    end
    alter Vup dc=1.8
    alter Vdn dc=0
    op
    let i_up_prop = -i(Vtune)*1e6
    let i_up_int = -i(Vc1)*1e6
    set up_prop = "$&i_up_prop"
    set up_int = "$&i_up_int"
    alter Vup dc=0
    alter Vdn dc=1.8
    op
    let i_dn_prop = i(Vtune)*1e6
    let i_dn_int = i(Vc1)*1e6
    let mismatch_prop = 200*(i_dn_prop - $up_prop)/(i_dn_prop + $up_prop)
    let mismatch_int = 200*(i_dn_int - $up_int)/(i_dn_int + $up_int)
    echo "i_up_prop_ua_$tag$at = $up_prop"
    echo "i_dn_prop_ua_$tag$at = $&i_dn_prop"
    echo "i_up_int_ua_$tag$at = $up_int"
    echo "i_dn_int_ua_$tag$at = $&i_dn_int"
    echo "mismatch_prop_pct_$tag$at = $&mismatch_prop"
    echo "mismatch_int_pct_$tag$at = $&mismatch_int"
  end
end

* LEAKAGE, IDLE AND DISABLED
alter Vup dc=0
alter Vdn dc=0
foreach e 1.8 0
  alter Ven dc=$e
  if $e = 0
    set tag = off
  else
    set tag = idle
  end
  foreach g 0 1.8
    alter Vgear dc=$g
    if $g = 0
      set gt = _normal
    else
      set gt = _gear
    end
    foreach v 0.35 0.9 1.45
      alter Vtune dc=$v
      alter Vc1 dc=$v
      if $v < 0.5
        set at = _v035
      else
        if $v < 1
          set at = _v090
        else
          set at = _v145
        end
      end
      op
      let leak_prop = i(Vtune)*1e12
      let leak_int = i(Vc1)*1e12
      echo "leak_prop_pa_$tag$gt$at = $&leak_prop"
      echo "leak_int_pa_$tag$gt$at = $&leak_int"
    end
    let idd = -i(Vdd)*1e6
    echo "idd_ua_$tag$gt = $&idd"
  end
end

* LEAKAGE WITH UP AND DN HIGH WHILE DISABLED
alter Vup dc=1.8
alter Vdn dc=1.8
alter Vgear dc=1.8
foreach v 0.35 1.45
  alter Vtune dc=$v
  alter Vc1 dc=$v
  if $v < 0.5
    set at = _v035
  else
    set at = _v145
  end
  op
  let leak_prop = i(Vtune)*1e12
  let leak_int = i(Vc1)*1e12
  echo "leak_prop_pa_off_driven$at = $&leak_prop"
  echo "leak_int_pa_off_driven$at = $&leak_int"
end
.endc
.end
