pfd_dz block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/pfd_dz.spice
.include ../../circuits/fll_cp.spice

Vdd vdd 0 1.8

* CLOCKS
* 100 MHz through 50 ohm with 100 ps edges, first edges at 2 ns
Vref ref_source 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
Rref ref_source ref 50
Vdiv div_source 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
Rdiv div_source div32 50

* CONTROLS
Vacquire acquire 0 1.8
* clear at the start, and again after the pulses of the edge at 32 ns
Vclear clear 0 pwl(0 1.8 1n 1.8 1.1n 0 34n 0 34.1n 1.8 35.5n 1.8 35.6n 0)

Xpfd vdd 0 ref div32 up dn acquire fll_act clear pfd_dz

* LOADS
* the pump in its fast gear with its outputs held mid-window
Iib vdd ib_cp 10u
Ven en 0 1.8
Vgear gear 0 1.8
Vtune vtune 0 0.9
Vc1 c1 0 0.9
Xpump vdd 0 up dn en gear vtune c1 ib_cp fll_cp
* synchroniser input in the logic
Cact fll_act 0 5f

.options method=trap
.control
set num_threads=1

foreach mode 1.8 0
  alter Vacquire dc=$mode
  if $mode = 0
    set tag = track
  else
    set tag = acquire
  end
  foreach err 0 40 100 300 600 800 -40 -100 -300 -600 -800
    if $err < 0
      let tdref = (2000 - $err)*1e-12
      let tddiv = 2e-9
      let mag = -$err
      set side = _dn
    else
      let tdref = 2e-9
      let tddiv = (2000 + $err)*1e-12
      let mag = $err
      set side = _up
    end
    set tdr = "$&tdref"
    set tdd = "$&tddiv"
    set mg = "$&mag"
    alter @Vref[pulse] = [ 0 1.8 $tdr 100p 100p 4.9n 10n ]
    alter @Vdiv[pulse] = [ 0 1.8 $tdd 100p 100p 4.9n 10n ]
    tran 1p 37n 0 2p
* widths from the integral over the cycle of the edge at 22 ns
    meas tran up_area integ v(up) from=21.5n to=31.5n
    meas tran dn_area integ v(dn) from=21.5n to=31.5n
    meas tran up_raw_area integ v(xpfd.up_raw) from=21.5n to=31.5n
    meas tran dn_raw_area integ v(xpfd.dn_raw) from=21.5n to=31.5n
    meas tran charge integ i(Vtune) from=21.5n to=31.5n
    meas tran act_before find v(fll_act) at=31.5n
    meas tran act_cleared find v(fll_act) at=36.5n
    let up_ps = up_area/1.8e-12
    let dn_ps = dn_area/1.8e-12
    let up_raw_ps = up_raw_area/1.8e-12
    let dn_raw_ps = dn_raw_area/1.8e-12
    let charge_fc = charge*1e15
    let set = act_before gt 0.9
    let cleared = act_cleared lt 0.9
    set case = "$tag$side$mg"
    echo "up_ps_$case = $&up_ps"
    echo "dn_ps_$case = $&dn_ps"
    echo "up_raw_ps_$case = $&up_raw_ps"
    echo "dn_raw_ps_$case = $&dn_raw_ps"
    echo "charge_into_vtune_fc_$case = $&charge_fc"
    echo "fll_act_set_$case = $&set"
    echo "fll_act_cleared_$case = $&cleared"
    set up_$case = "$&up_ps"
    set dn_$case = "$&dn_ps"
  end
end

* DEAD ZONE
* error less the net output width, from the 300 ps cases in acquire and the 800 ps cases in track
let dead_zone = 300 - ($up_acquire_up300 - $dn_acquire_up300)
echo "dead_zone_acquire_up_ps = $&dead_zone"
let dead_zone = 300 - ($dn_acquire_dn300 - $up_acquire_dn300)
echo "dead_zone_acquire_dn_ps = $&dead_zone"
let dead_zone = 800 - ($up_track_up800 - $dn_track_up800)
echo "dead_zone_track_up_ps = $&dead_zone"
let dead_zone = 800 - ($dn_track_dn800 - $up_track_dn800)
echo "dead_zone_track_dn_ps = $&dead_zone"
let slope = ($up_track_up800 - $up_track_up600)/200
echo "track_slope_up = $&slope"
let slope = ($dn_track_dn800 - $dn_track_dn600)/200
echo "track_slope_dn = $&slope"
.endc
.end
