Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and again later from the plan alone. Each finding
below is a case that was worked through by hand or in a small model. The fix
is what the design does now, and the last column names the bench or run that
covers it. A run that does not exist yet is named as the one that will cover
the case, and its row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Varactor gate on the tank with source and drain on vtune never inverts
       above vtune of about 0.63 V, so Kvco is near zero at mid-window and the
       band search reads each band's top.
     - serious
     - Varactor gate on vtune, source and drain AC-coupled to the tank and
       biased from bias_gen (vvar), so Kvco is negative and the C-V midpoint
       follows the threshold.
     - ``benches/blocks/varactor_cv.spice`` at tt, ss and ff, and
       ``benches/blocks/vco_tune.spice`` at tt. The tune rows at every corner
       are pending.
   * - R2
     - Class-C gates below threshold leave the PMOS, which carries all core
       current, at a few microamps at ss and cold, so the core never starts.
     - serious
     - Adaptive class-C bias that starts above threshold and is lowered by the
       peak detector once the swing has built.
     - ``benches/blocks/vco_startup.spice`` at tt, ss, ff and the slow-cold
       crossing.
   * - R3
     - The helper loop rests at the edge of its dead zone inside the sampler's
       basin one VCO period away, and the two loops fight every cycle.
     - serious
     - Two modes. In acquire the PFD has no dead zone and the sampler pump is
       off. In track the dead zone is about 1.5 VCO periods.
     - ``benches/blocks/pfd_dz.spice`` shows both dead zones. The model cases
       over the divider-path offset come with the model and are pending.
   * - R4
     - Relock within 1 us is impossible through one shared R and C1.
     - serious
     - Acquisition gear (R/4, both pumps x16) and an integral output of the
       helper pump into C1.
     - Gear switches in ``loop_filter``, ``gm_pump`` and ``fll_cp`` with their
       block benches. The settle_step and step_no_search rows come with the
       model and are pending.
   * - R5
     - A plain synchroniser of fll_act misses UP-side activity, so lock is
       declared on a VCO that cannot reach the band.
     - serious
     - Set-dominant fll_act latch in pfd_dz with a clear from the logic.
     - ``benches/blocks/pfd_dz.spice`` with UP-side and DN-side errors. The
       logic-bench case comes with the logic and is pending.
   * - R6
     - The example loop values left the bandwidth and peaking outside the
       limits at the gain and R.C1 extremes.
     - serious
     - Crossover at 2.0 MHz, zero at fc/8 and pole at 6 fc, and no gain code by
       band.
     - The bandwidth and peaking rows of the model, pending.
   * - R7
     - The band search never counts code 0.
     - moderate
     - count(0) is taken as 2 count(1) - count(2).
     - The logic bench, pending.
   * - R8
     - Conductance on vtune becomes static phase error.
     - moderate
     - gm_pump output resistance of at least 20 Mohm over the control window.
     - ``benches/blocks/gm_pump_rout.spice`` at 27 C and 110 C. The
       static_phase_error row is pending.
   * - R9
     - The CPU budget of the benches was low.
     - moderate
     - One transient a band with a vtune staircase, and CI time recorded.
     - CI's own time, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The sampler switches its hold capacitors onto the tank every reference
       cycle, which frequency-modulates the oscillator. The spur budget counted
       only the vtune ripple.
     - serious
     - The spur row must include the measured load modulation of the
       oscillator frequency. The tank-side capacitance of the sampler in both
       states is measured now.
     - ``benches/blocks/detector.spice`` gives the capacitance step. The
       sampler bench with the spur is pending.
   * - C2
     - In acquire the PFD's reset pulses are wider than the 40 ps activity
       threshold, so fll_act is set every cycle and acquire never ends.
     - serious
     - fll_act is set only while exactly one of UP and DN is high, which
       measures the spacing of the edges and not the reset pulse.
     - ``benches/blocks/pfd_dz.spice`` at zero error in both modes. A
       transistor run from acquire into track is pending.
   * - C3
     - Nothing sets the tank's DC level, so a die with strong NMOS and weak
       PMOS pulls the tank down until the core starves.
     - serious
     - The class-C PMOS gate takes its DC level from the tank's midpoint, so
       the PMOS acts as a diode at DC and the tank settles where the PMOS
       carries the NMOS side's current. The peak detector sets the
       class-C NMOS gate. A loop against vdd/2 could not be compensated in
       the first cut.
     - Bench vco_start of ``signoff/pll.toml`` with the rows vco_start_sf,
       vco_start_fs, tank_level_sf and tank_level_fs (start-up within 1 us
       and the tank between 0.6 and 1.2 V at sf and fs).
   * - C4
     - A read of the 8-bit frequency count that spans an update returns a
       wrong value.
     - moderate
     - The high byte is copied to a holding register when the low byte is
       read, and the high-byte read returns the copy.
     - The logic bench with a read that spans an update, pending.
