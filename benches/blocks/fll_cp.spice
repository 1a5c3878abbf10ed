fll_cp block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/fll_cp.spice

Vdd vdd 0 1.8
Iib vdd ib_cp 10u
* up and dn take a level, or the pulse train scaled to the supply, through 50 ohm
Vup up_level 0 0
Eup up_drive up_level train 0 0
Rup up_drive up 50
Vdn dn_level 0 0
Edn dn_drive dn_level train 0 0
Rdn dn_drive dn 50
* en takes a level, or the enable edge scaled to the supply
Ven en_level 0 1.8
Een en en_level edge 0 0
Vedge edge 0 pwl(0 0 5n 0 5.1n 1 45n 1 45.1n 0)
Vgear gear 0 0
Vtune vtune 0 0.9
Vc1 c1 0 0.9
Xpump vdd 0 up dn en gear vtune c1 ib_cp fll_cp

* PULSE TRAIN
* one pulse every 5 ns, first edge 1 ns into its slot, 50 ps edges, widths at half height
* 0 10 20 30 40 50 60 70 80 90 100 120 140 170 200 250 300 400 600 ps
Vtrain train 0 pwl(0p 0 1000p 0 1025p 0.5 1050p 0 6000p 0 6030p 0.6 6060p 0 11000p 0
+ 11035p 0.7 11070p 0 16000p 0 16040p 0.8 16080p 0 21000p 0 21045p 0.9 21090p 0
+ 26000p 0 26050p 1 26100p 0 31000p 0 31050p 1 31060p 1 31110p 0 36000p 0
+ 36050p 1 36070p 1 36120p 0 41000p 0 41050p 1 41080p 1 41130p 0 46000p 0
+ 46050p 1 46090p 1 46140p 0 51000p 0 51050p 1 51100p 1 51150p 0 56000p 0
+ 56050p 1 56120p 1 56170p 0 61000p 0 61050p 1 61140p 1 61190p 0 66000p 0
+ 66050p 1 66170p 1 66220p 0 71000p 0 71050p 1 71200p 1 71250p 0 76000p 0
+ 76050p 1 76250p 1 76300p 0 81000p 0 81050p 1 81300p 1 81350p 0 86000p 0
+ 86050p 1 86400p 1 86450p 0 91000p 0 91050p 1 91600p 1 91650p 0
+ )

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

* PULSE CHARGE
* Each slot's charge into the held outputs gives the pulse loss, where the line through the 400
* and 600 ps pulses meets zero charge, and the shortest pulse, the first width whose charge
* reaches that of 10 ps at the full current.
alter Vup dc=0
alter Vdn dc=0
alter Ven dc=1.8
foreach g 0 1.8
  alter Vgear dc=$g
  if $g = 0
    set gt = _normal
  else
    set gt = _gear
  end
  foreach s 0 1
    if $s = 0
      set side = _up
      alter @Eup[gain]=1.8
      alter @Edn[gain]=0
    else
      set side = _dn
      alter @Eup[gain]=0
      alter @Edn[gain]=1.8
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
      tran 1p 95.5n 0 10p
      let width = vector(19)
      compose width values 0 10 20 30 40 50 60 70 80 90 100 120 140 170 200 250 300 400 600
      foreach o 0 1
        if $o = 0
          set holder = Vtune
          set out = _prop
        else
          set holder = Vc1
          set out = _int
        end
        let charge = vector(19)
        let k = 0
        while k < 19
          let start = 0.5e-9 + 5e-9*k
          let stop = start + 5e-9
          let q = 1e30
          meas tran q integ i($holder) from=$&start to=$&stop
          if q > 1e29
            echo "pulse charge of slot $&k not measured"
            quit 1
          end
          let charge[k] = q*1e15
          let k = k + 1
        end
* up sinks from the held node, so its charge reads negative
        if $s = 0
          let charge = -charge
        end
        let full = 1000*(charge[18] - charge[17])/200
        let loss = 0
        let floor = full/100
        let shortest = -1
        if full > 0
          let loss = 400 - 1000*charge[17]/full
          if charge[0] >= floor
            let shortest = 0
          end
        else
          let floor = 1e30
        end
        let k = 1
        while k < 19
          if shortest < 0
            if charge[k] >= floor
              if charge[k-1] < floor
                let shortest = width[k-1] + (width[k] - width[k-1])*(floor - charge[k-1])/(charge[k] - charge[k-1])
              end
            end
          end
          let k = k + 1
        end
        echo "pulse_current_ua$side$out$gt$at = $&full"
        if full > 0
          echo "pulse_loss_ps$side$out$gt$at = $&loss"
        else
          echo "pulse_loss_ps$side$out$gt$at = none"
        end
        if shortest < 0
          echo "shortest_pulse_ps$side$out$gt$at = none"
        else
          echo "shortest_pulse_ps$side$out$gt$at = $&shortest"
        end
      end
    end
  end
end
alter @Eup[gain]=0
alter @Edn[gain]=0

* ENABLE CHARGE
* Charge into each held output over 35 ns from an edge of en, with up and dn low, so that
* enabling the pump moves nothing beyond what its sources do.
alter Vgear dc=0
alter Vtune dc=0.9
alter Vc1 dc=0.9
alter Ven dc=0
alter @Een[gain]=1.8
tran 1p 85n 0 10p
foreach o 0 1
  if $o = 0
    set holder = Vtune
    set out = _prop
  else
    set holder = Vc1
    set out = _int
  end
  foreach e 0 1
    if $e = 0
      set edge = _on
      let start = 2n
    else
      set edge = _off
      let start = 42n
    end
    let stop = start + 38n
* a window past the end of the run would be clipped, not failed
    if stop > time[length(time) - 1]
      echo "enable charge window ends after the run"
      quit 1
    end
    let q = 1e30
    meas tran q integ i($holder) from=$&start to=$&stop
    if q > 1e29
      echo "enable charge not measured"
      quit 1
    end
    let charge = q*1e15
    echo "enable_charge_fc$out$edge = $&charge"
  end
end
alter @Een[gain]=0
alter Ven dc=1.8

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
