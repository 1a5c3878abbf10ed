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
       bench tune of ``signoff/pll.toml`` at tt, ss and ff.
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
     - ``benches/blocks/pfd_dz.spice`` shows both dead zones. Bench model
       sweeps the divider-path offset over a VCO period in its step cases, and
       the logic bench has eight hand-over cases.
   * - R4
     - Relock within 1 us is impossible through one shared R and C1.
     - serious
     - Acquisition gear (3R/8 of the filter, the gm pump about 28 times its
       normal gm, the helper pump's integral output about 23 times its
       normal current) and an integral output of the helper pump into C1.
     - Gear switches in ``loop_filter``, ``gm_pump`` and ``fll_cp`` with their
       block benches, and the settle_step and step_no_search rows of bench
       model at every corner.
   * - R5
     - A plain synchroniser of fll_act misses UP-side activity, so lock is
       declared on a VCO that cannot reach the band.
     - serious
     - Set-dominant fll_act latch in pfd_dz with a clear from the logic.
     - ``benches/blocks/pfd_dz.spice`` with UP-side and DN-side errors, and
       the logic bench's up_side_only and too_slow cases (cal_fail).
   * - R6
     - The example loop values left the bandwidth and peaking outside the
       limits at the gain and R.C1 extremes.
     - serious
     - Crossover at 2.0 MHz, zero at fc/8 and pole at 6 fc, and no gain code by
       band.
     - The bandwidth and peaking rows of bench model at every corner.
   * - R7
     - The band search never counts code 0.
     - moderate
     - count(0) was taken as 2 count(1) - count(2). Code 0 is now counted
       in a window of its own (Y4).
     - The logic bench's bracket_01_overlap25 and bracket_01_counted cases.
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
     - The logic bench's monitor_read case, with reads that span an update.

Review after the first closed loop
----------------------------------

The first closed transistor loop and its block benches were read as netlists
and waveforms, and the tune bench was run on the ss and ff corner models. The
V findings are measured. The revised plan was then reviewed again from the
plan and the specification alone (W findings).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The bands cover 3.015 to 3.440 GHz at tt but 2.859 to 3.251 GHz at ss
       and 3.186 to 3.663 GHz at ff, so both ends of 3.12 to 3.28 GHz are
       missed at one corner each.
     - serious
     - Bands re-centred and widened to about 2.92 to 3.49 GHz at tt, with the
       top end given the margin first.
     - Bench tune of ``signoff/pll.toml`` at tt, ss and ff (tune_low,
       tune_high, tune_overlap) on the schematic bank.
   * - V2
     - At ff the amplitude loop oscillates near 50 MHz, the swing runs 0.56 to
       1.26 V and the frequency wanders 24 MHz peak to peak.
     - serious
     - Amplitude loop compensated for its highest gain (cold, fast, high
       supply).
     - Bench vco_start at tt, ss and ff with the swing-ripple and
       frequency-wander rows, and the crossings in ``doc/crossings.md``.
       Settling after enable is still slow (pending item vco_settling).
   * - V3
     - The loop gain at the search's lock point spreads from about 1.2 of
       nominal at tt to under 0.7 at ff.
     - serious
     - Lock points held near mid-window by the re-centred bands, and the
       varactor's C-V flattened by sections with spread biases. The pump's
       gain is centred between the held slopes of ss and ff, which differ by
       15%.
     - The bandwidth and peaking rows of bench model at every corner, worst
       over every band and lock point the search can choose.
   * - V4
     - The loop bench carried tt's band, vtune, lock point and bias state as
       constants, so ss and ff had no preset.
     - moderate
     - The loop bench measures its own tuning, runs the search on it, trims
       vtune in open-loop runs and starts from its own start-up run.
     - The lock and lock_start rows of bench loop at tt, ss and ff.
   * - V5
     - Tune at 13 and the loop at 35 CPU-minutes a corner take CI past its
       budget.
     - moderate
     - Tune at most 5, model at most 10 and loop at most 30 CPU-minutes a
       corner, with the split lock run where a whole run cannot fit.
     - CI's wall and CPU time in the README.
   * - V6
     - The 400 ps floor of the track dead zone had no derivation, and pfd_dz
       gave 355 ps at ff and 600 ps at ss.
     - moderate
     - The model finds the least quiet dead zone over a whole VCO period of
       divider offset, and pfd_dz holds it plus 50 ps and at most 500 ps.
     - Bench model (dead-zone rows) at every corner, and the logic bench's
       hand-over cases.
   * - V7
     - The tt lock figure was taken against a phase still ramping at about
       12 ps/us, about 8 ps short of its settled value.
     - serious
     - The bench fails when the drift over the last 30 cycles exceeds 1 ps.
       The varactor biases are four stiff followers now, and a whole
       transistor run at tt undershoots by 9.5% of the step where the first
       cut undershot by 22%. The rest of the tail is the loop's own, so CI
       uses the split run.
     - The lock, lock_tt and model_agreement rows, and a unit test of the
       settling check on a ramping record.
   * - W1
     - Kvco's change between corners had no room in the loop-gain budget.
     - serious
     - Kvco budgeted as a between-corner part (7%) and a lock-point part
       (5%), with the nominal gain centred on the corners' mean.
     - The bandwidth and peaking rows at every corner and band.
   * - W2
     - The largest phase gap alone cannot see a 30% loop-gain error.
     - serious
     - agreement_pct is the worse of that gap and the gap between the times
       to halve the error.
     - The model_agreement row at every corner.
   * - W3
     - 7 steps of 1.95% and a 3.3% span fall 17 MHz short of 3.28 GHz at ss.
     - serious
     - A span near 3.45% and a step near 2.05%.
     - The tune rows at every corner.
   * - W4
     - The relock budget left out the lock point's offset and the quiet count
       that ends acquire, for 1.01 us against 1 us.
     - moderate
     - Two active cycles in track are a loss, acquire ends after 8 quiet
       cycles, and the dead zone is at most 500 ps.
     - The settle_step and step_no_search rows, and the logic bench's step
       cases.
   * - W5
     - The CPU ceiling and the split threshold disagreed.
     - moderate
     - 200 CPU-minutes in all, and the split only where a corner's whole run
       would take over 30 minutes.
     - CI's wall and CPU time in the README.

Review of the corners and the logic
-----------------------------------

The corners, the logic and the split lock run were reviewed from their runs
and from a clean-clone run on two cores. Every finding of that review has a
row below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - CI took 299 to 383 CPU-minutes and did not finish within 120 minutes
       on two cores. The tuning staircase ran twelve times a CI run.
     - serious
     - Bench model prints the tuning rows from its own tuning runs and bench
       tune is gone. Bench loop measures only the codes its search reads and
       its trim points, on a deck without pfd_dz and the helper pump. The
       planted filter fault is judged on the filter bench, one short run a
       corner. A bench starts at most two simulations at once, and one on
       two cores. Benches model and loop shared their start-up and pump
       runs until review Z1 below, the first trim is aimed from the settle run so one trim mostly does,
       and the search, settling run, detector run and vco_start at ff take
       fewer steps. The two-core rehearsal at commit e85fb39 took 59.1
       minutes and 115.3 CPU-minutes, and the one at commit cbbd2bb, with
       benches sampler and deadzone added, 47.1 minutes and 92.3
       CPU-minutes on a faster machine.
     - CI's wall and CPU time on two cores, in the README.
   * - X2
     - The ten-cycle transistor run could not fail for lack of feedback, and
       div32 was compared with the reference at its first edge only.
     - serious
     - The transistor run continues the last trim run from its final state,
       so it starts at full swing with a known offset. Every reference period
       must hold exactly one div32 edge within 300 ps of its edge, and the
       correction beyond the trim's free-running drift must have the model's
       sign and at least half its size. The review's 34.6% gap at ff came
       from the staircase's lag: its table read the bands 5 to 10 MHz low
       after each step, so the model and the stand-in started from 0.884 V
       where the trimmed oscillator needed 0.925 V. Both now take the trim
       points. At ss the run had moved away from lock because the trims sat
       inside the band change's slow settling, so the chosen band now
       settles for 200 ns before the trims. At tt the run corrected less
       than half as much as the model, because the trimmed oscillator still
       sped up over the ten cycles. vtune, pinned at c1 at a tank peak where
       its ripple is lowest, drained into c1, and the amplitude loop was
       still settling. vtune now starts at its ripple's mean and the first
       trim is aimed from the settle run, and the ratio reads 0.70, 0.69 and
       1.13 at tt, ss and ff (two-core rehearsal at commit e85fb39). The
       creep that remains makes the check read less correction than the
       loop gives.
     - The rows loop_div32_edges and loop_correction of bench loop at every
       corner, and the open-loop record with a 1.5 MHz residual in the unit
       tests.
   * - X3
     - clk_buf was behavioural in the settling run.
     - moderate
     - clk_buf stays on transistors there, driving the behavioural dividers
       and its 200 fF load.
     - Bench loop's settling run.
   * - X4
     - The sampler had no dummy switches, so the held common mode fell 0.1
       to 0.2 V below the tank's when samp fell, and at ss the pump's
       low-side tail left saturation for a held sample near 0.9 V.
     - serious
     - Half-size dummy switches on both hold nodes, driven by samp_b, a
       complement of samp that ref_buf makes with its own driver and that
       rises 43 to 60 ps after samp falls. The block runs drive the sampler
       at the tank level that the same bench's start-up run measures, and
       the degeneration was shortened from 326 to 282 µm to hold the loop
       gain. In the ten transistor cycles at ss the held common mode sits at
       0.905 V with the tank at 0.931 V, and the pump's low-side source at
       177 to 180 mV. model_agreement at ss reads 20.02% against 20% after
       three recorded attempts.
     - Bench sampler's row sampler_held_common at every corner, with the
       planted fault circuit_dummy_on_samp, and the model_agreement row.
   * - X5
     - pfd_dz's ramp current followed absolute temperature, so the track
       dead zone read 444 ps at ss but at least 800 ps at ss, 1.71 V,
       −40 °C, and 244 ps at ff, 1.71 V, 110 °C.
     - serious
     - The ramps take a current set by a switched MIM clocked by ref. An
       amplifier holds the sampled MIM at the trip point of a replica of
       the ramps' detecting inverter, so the time to the trip is a ratio of
       MIM capacitors times the reference period.
     - Bench deadzone's rows dead_zone_least and dead_zone_widest at both
       temperature ends and both supply ends at every corner, and the
       pfd_dz block bench at the crossings.
   * - X6
     - fll_cp's dump paths idled near 1.0 V, so the up side lost 42 to
       89 ps of every pulse and pulses under about 90 ps gave no charge.
       The model took pfd_dz's dead zone alone.
     - moderate
     - The unit sources dump into nodes that a follower holds at vtune and
       at c1. The model and bench deadzone take the dead zone from fll_cp's
       charge at its own current. The gear sources still dump at the rails,
       and lose 62 to 145 ps of an up pulse at 0.35 V in the gear (listed).
     - Bench deadzone, the model's dead-zone rows, and the fll_cp block
       bench's pulse-loss figures at the crossings.
   * - X7
     - The amplitude and common-mode loops ran at one speed, so the swing
       rang for 100 ns after a band change.
     - moderate
     - The common-mode feed is 2 kΩ (2.6 ns) and the amplitude loop's
       integrator runs 2.3 times faster, so the two are 5.7 times apart by
       time constant. Band 0 at ff holds no limit cycle. A band change still
       takes 61 to 100 ns by bench vco_start's measure and about 400 ns for
       the swing from band 4 to band 0 at ss, so the 30 ns rows stay unmet
       after three attempts (doc/attempts). The binding rule is now the
       swing's return within the search's settling cycles (Z2, U3).
     - Bench vco_start's band-change rows at every corner, listed as unmet in
       signoff/pending, and the crossings in doc/crossings.md.
   * - X8
     - bias_gen made the varactor sections' biases with a resistor string
       across vdd, an estimated 45 to 90 MHz/V of supply pushing.
     - moderate
     - The string runs on a copy of the reference current, folded into a
       PMOS pair of its own, and the followers run at 20 µA. The tuning
       runs measure the pushing in the lock band at the lock point from two
       runs 50 mV apart: 69.0, 116.3 and 57.3 MHz/V at tt, ss and ff with
       the first bias_gen and core (commit 1c07a65), and 22.0, 33.0 and
       12.7 MHz/V now (two-core rehearsal at commit d661558), both
       schematic.
     - The figure pushing_mhz_per_v of bench model at every corner, and the
       bias_gen block bench's tap sensitivity at the crossings.
   * - X9
     - ctrl_regs took the monitor's high byte again on every edge of a held
       low-byte read, so a read held across an update returned the new high
       byte with the old low byte (0x01FE going to 0x0200 read as 0x02FE).
     - serious
     - The whole result is taken on the first edge of a low-byte read only,
       and a held low-byte address returns the byte taken then. The README
       and the logic notes give the bus's read timing.
     - The logic bench's monitor_read case, which holds the address for one
       to four edges across updates while the count moves, and the
       deliberate test bug logic_torn_monitor_read of its unit tests.
   * - X10
     - A 1% step from a lock point at the edge of the search's choice
       region settled in 5.63 µs at tt, because the gear's acquire overshot
       past the control window, track began where the tuning was flat and
       acquire ran twice. Bench model judged one lock point a corner.
     - serious
     - The relock cases step the reference by ±1% from the edges of every
       choosable band's choice region, from two points inside it and from
       the lock point whose step ends at the window's end, at eight divider
       offsets, with the band forced through CONTROL. On every entry into
       acquire, pll_ctrl's realign holds the three dividers at 3 of their 32
       counts and clears pfd_dz for one reference cycle, so div32 restarts
       within about a VCO period of the next reference edge (−9, 300 and
       −163 ps at tt, ss and ff from the divider's block run). The gear
       keeps 3R/8 of the filter, and the helper pump's integral gear current
       and the gm pump's gear gm are each about 1.5 times what they were.
       settle_step reads 0.864, 0.925 and 0.854 µs at tt, ss and ff with no
       search, over 80 judged runs a corner (signoff sim of bench model at
       commit f82e0f5, model).
     - Rows settle_step and step_no_search of bench model at every corner,
       the logic bench's check of realign on every entry into acquire, and
       the realign run of the divider block deck. No transistor loop run
       enters acquire yet (pending item realign_loop).
   * - X11
     - No case moved the reference or compared the oscillator with 32 times
       the reference while lock was high, so a lock on the 31st or 33rd
       harmonic would pass, and the cal_fail check failed a correct case
       with track stretches of two cycles.
     - moderate
     - Cases move the reference so that 32 times it lies at 3.12 and
       3.28 GHz and 0.1% beyond the bands, at every parameter set. While
       lock is high the ratio over 16 reference cycles must be within 0.1%
       of 32, with only the loss rules' latency after the divider has
       drifted through the dead zone. In place of "acquire never left", the
       cal_fail check requires every track stretch to end by the loss rule
       with the same latency (42 to 49 cycles in the cases 0.1% outside).
     - The reference, harmonic_31 and harmonic_33 cases of the logic bench,
       and the deliberate test bug logic_any_harmonic of its unit tests.
   * - X12
     - The model took a nominal 250 ps sample delay at every corner and had
       never run at a crossing, while a perturbed ss set gave 1.40 MHz of
       bandwidth.
     - moderate
     - The sample delay comes from the detector's block run in the same
       bench (448, 680 and 312 ps at tt, ss and ff). ``make
       model-crossings`` runs the whole of bench model at the four
       crossings, and doc/crossings.md records it. The lowest bandwidth
       there is 2.33 MHz at ff, 1.71 V, 110 °C, and the bandwidth at ss,
       1.71 V, −40 °C reads 3.79 MHz against 3.75 MHz (listed as
       model_bandwidth_ss_cold).
     - The figure sample_delay_ps of bench model at every corner, and the
       section on bench model in doc/crossings.md.
   * - X13
     - The top end at ss had 7 MHz above tune_high before the bank's wiring.
     - moderate
     - The bank's fixed MIM is smaller and its units larger, so the coverage
       widens at both ends. The tuning runs give 3.321 GHz at the top at ss
       (1.2% above 3.28 GHz) and 3.088 GHz at the bottom at ff (1.0% below
       3.12 GHz), with 27% overlap at ss (commit d661558, schematic).
     - The tuning rows of bench model at every corner, and the tune command
       at the crossings in doc/crossings.md.

Reviews of the revised plan and of the two-core CI
--------------------------------------------------

The rows below are the findings of the later reviews. Y1, the CPU budget at
the table's caps, has no row yet, because bench model and the whole run are
still over the plan's figures on the slowest machine met (pending items
model_cpu and ci_time).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y2
     - A temperature-flat ramp cannot close the dead-zone window of 295 to
       500 ps, a ratio of 1.69, because process alone moved the first cut
       by 1.82.
     - serious
     - The ramp time is a ratio of MIM capacitors times the reference
       period (X5). Bench deadzone reads 336.8 to 449.2 ps over tt, ss and
       ff at both temperature ends and both supply ends, and 376.0 to
       408.9 ps at the two passive crossings.
     - Bench deadzone's two rows at every corner and their ``at``
       combinations.
   * - Y3
     - The rule of no overshoot past the control window contradicted the
       relock that it served, since the ÷32 edge falls 0.9 to 1.3 ns behind
       while a loss is detected.
     - serious
     - The rule is gone. div32 is realigned on every entry into acquire
       (X10), and bench model prints the overshoot past the window over its
       relock cases, 226, 199 and 326 mV at tt, ss and ff with no run at a
       rail. The tuning table spans rail to rail, and fll_cp's currents and
       the filter's resistors are run at the window widened by the
       overshoot. The filter stays within 1% there, while fll_cp's weakest
       gear output falls to 62, 70 and 15% of its mid-window current. The
       model now takes fll_cp's currents from a rail-to-rail table, and the
       row fll_cp_range of T3 and Q2 judges the reach.
     - Figures overshoot_mv and filter_r_widened_pct of bench model at
       every corner.
   * - Y4
     - Code 0's count, taken as 2 count(1) - count(2), carried up to ±3
       counts of quantisation and a −0.6 count bias, so band 0 could be
       chosen up to 1.47% below its centre, and the search picks band 0 at
       ss.
     - serious
     - Where the three decisions end on the bracket of codes 0 and 1, the
       sequencer counts code 0 in one more window of 16 and 512 cycles with
       preset held, and chooses the nearer of the two counts. The search
       then takes 21.12 µs, and settle_reset reads 23.36 µs at ss against
       25 µs (signoff sim of bench model at ss, commit fbdfc1d, model).
       The choice region is now derived once, in the tuning runs' code,
       from one count of error on either side of each bracket's midpoint,
       and the bandwidth rows, the Kvco flatness range (±7.7% at ss) and
       the relock cases all take it.
     - The logic bench's bracket_01_counted case, where the extrapolation
       would choose band 1 and the count chooses band 0, and the
       settle_reset, bandwidth and settle_step rows of bench model at every
       corner.
   * - Y5
     - The model that the rows judge and the one that the split run
       compares took their Kvco from different runs.
     - moderate
     - Bench model runs bench loop's own search point, settle and trims in
       its lock band, from its own start-up run, and scales its table by the
       trims' Kvco over the staircase's at the lock point (1.029, 1.014 and
       1.006 at tt, ss and ff). The trims land within 20 mV of each other,
       so the routine takes the search point's slope, as bench loop does
       (listed as kvco_trim_span).
     - Figures kvco_trim_mhz_per_v and kvco_trim_scale of bench model at
       every corner.
   * - Z2
     - At ss, 1.71 V, −40 °C the oscillator started after about 380 ns and
       stopped after a step of the bank from code 0 to 7.
     - serious
     - The class-B pair is on nfet_01v8_lvt, twice as wide, on a 1.2 mA
       tail, and the tank level is lifted by 75 µA through its feed, so the
       tail keeps its headroom when the class-C gates are regulated below
       threshold. The start preset's tap sits at about 60% of the target
       swing and the amplitude integrator is 1.4 pF. The core starts within
       117 ns at ss_cold and returns within 94 ns of any step there
       (crossings run ``final``, commit d661558, schematic).
     - The Gm.Rp deck at the crossings (1.97 at the cold start-up operating
       point against 2, listed as vco_gm_start_cold), row vco_band_return,
       and the tuning runs at the crossings in doc/crossings.md.
   * - U3
     - Z2's checks would have looked at the start-up state and at corners
       where the collapse never happened.
     - serious
     - The Gm.Rp deck also holds band 0's regulated class-C bias against
       band 7's tank (1.57 to 2.23 at the crossings against 1.5). Row
       vco_band_return starts from band 0's settled state, steps the code to
       7, 0, 4 and 0, and is judged at −40 °C and 1.71 V at every corner's
       process, against the search's 16 settling cycles (160 ns).
     - Row vco_band_return of bench vco_start, and its run at the crossings.
   * - U5
     - The model would have run at the crossings before the oscillator
       worked there.
     - serious
     - The oscillator's repairs (X8, X13, Z2, U3) and the count of code 0
       (Y4) landed before the relock work, and bench model then ran at the
       four crossings on the repaired oscillator (X12).
     - The tune command at the crossings, and the whole of bench model at
       the four crossings (``make model-crossings``, doc/crossings.md).
   * - Z1
     - Benches model and loop shared their start-up run and the pump's
       block run through a store in signoff's run folder, so one bench's
       figures depended on the other.
     - serious
     - The store is gone and each bench runs its own start-up and block
       runs. The CPU that this costs is in the README's CI section.
     - Every bench's printed CPU, and the CI time in the README.
   * - U2
     - With a search of their own, benches sampler and noise would bring
       back the oscillator runs that X1 removed, about 175 to 200
       CPU-minutes against 150.
     - serious
     - Bench sampler runs no search. Its spur takes the worst small-signal
       magnitude of Kvco over the control window from a C–V run of the bank (146 to
       223 MHz/V, above the 104 to 113 MHz/V of the lock points). Every
       bench prints its CPU through ``benches/characterise.py``.
     - Bench sampler's rows, and the CPU table in the README.
   * - U4
     - The spur budget left out the sampler's load step on the tank, its
       main term, and a constant tank load would break tune_high at ss.
     - serious
     - Bench sampler measures both terms in one run, the ripple on vtune
       and the tank's phase modulation by the current that the sampler
       draws, and adds their magnitudes. No constant tank load was added.
       The load step gives −49.3, −46.3 and −52.4 dBc at tt, ss and ff,
       the ripple −69 to −78 dBc (clean-clone run at commit 352561d).
     - The ref_spur row of bench sampler at every corner.
   * - Z3
     - Lock stayed high while the reference was missing, and for good if it
       never returned, because every lock and loss rule is clocked by it.
     - serious
     - ref_watchdog, clocked from div32, trips after three div32 edges with
       no change of a two-bit Gray count of reference edges, and its flag
       gates lock at once. Lock falls on the 5th div32 edge after the first
       missing reference edge, 40.3 ns in the gap cases at tt (signoff sim
       of bench logic at commit aae22e9, model).
     - The gap_5, gap_50, gap_500 and gap_never cases of the logic bench,
       and the deliberate test bug logic_no_watchdog of its unit tests.
   * - Z4
     - A phase step that woke the helper held lock low for about 5.5 µs
       after the phase had settled.
     - moderate
     - No change to the rule, because the window's count keeps lock off a
       wrong harmonic. The README and the logic notes give the time, 5.63 µs
       from lock falling to lock rising in the loss case at tt (same run).
     - The logic bench's loss case, which prints it.
   * - U1
     - A div32 flop sampling a signal launched by the reference's rising
       edge could read no change for any number of edges in lock.
     - serious
     - The watched signal is a two-bit Gray count, so a sample resolved
       either way still differs from the one two edges before. The trip
       needs three edges with no change, and the flag holds until the
       reference domain has taken the loss through a synchroniser. Every
       synchroniser's first flop is a cell that the bench can replace.
     - The logic bench's aperture case, which moves div32 through the
       reference edge in lock and resolves samples inside a 50 ps aperture
       at random with a fixed seed, and its count of watchdog trips in
       every case.

Review after the detector, oscillator and relock issues
-------------------------------------------------------

The rows below are the findings of the review after the detector, the
oscillator and relock had landed, and of its review of the plan, that the
gm pump's rebuild covers. T2, T4, T6, T7, Q1 and Q4 have no row yet, and
their parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - model_agreement read 29.64, 28.74 and 38.45% at tt, ss and ff, and
       the pending row hid the misses at tt and ff. fll_cp's dump followers
       put 2.85 fC into vtune and c1 when the bench armed fll_en two cycles
       into the settling run.
     - serious
     - The followers and fll_cp's bias diode are biased whatever en says,
       and en gates only the sources' mirrors, so an enable moves 0.003 fC.
       Both comparisons start in lock with the pumps on and step the
       reference edge. The pending row gives the figure at every corner.
     - Bench loop's agreement_pct at every corner, and the enable charge
       printed by the fll_cp block deck.
   * - T3
     - The model's gear gm came from ±0.1 V held steps (26 to 28 times the
       normal gm) and fll_cp's currents from mid-window, where the
       transistors give 15 to 19 times large-signal and the gear outputs
       fall to 15 to 70% near the rails.
     - serious
     - The model interpolates the gm pump's charge a period against the
       held sample in each gear, and fll_cp's four outputs against their
       own node's voltage in each gear, from one block run each. The
       README gives the linear and the large-signal settle_step side by
       side.
     - Bench model's pump and fll_cp table runs, and settle_step judged on
       the large-signal model (pending where it misses).
   * - T5
     - Mismatch sample 7 at ss started from a false operating point with
       Rgear's island at 407 V, and the bench took it as a result.
     - serious
     - Rgear's island is held at vss out of gear, and off pfet drain
       junctions clamp the degeneration nodes against the resistor's false
       root. Every bench run fails when its operating point or initial
       transient solution puts a node that Newton solved more than 0.3 V
       outside the rails, and names the node.
     - The rails check on every ngspice run of every bench, with its unit
       tests (a node outside, none outside, a garbled table, no table).
   * - Q2
     - Acquisition overshot to within 24 mV of the supply at ff, where no
       current source works, and neither gear mend alone could hold
       settle_step under 1 µs.
     - serious
     - The own row fll_cp_range asks every fll_cp output to keep 90% of its
       mid-window current over acquisition's reach. Three attempts at the
       gear's tap, fll_cp's gear currents and the gear gm did not meet it
       together with settle_step, so both stay pending with their figures.
     - Bench model's fll_cp_range at every corner.
   * - Q3
     - The ten transistor cycles continued an open-loop trim with both
       pumps off and switched them on inside the compared window.
     - serious
     - The ten cycles continue a hold run of the last trim whose swing must
       have stopped moving, with both pumps on from the operating point,
       and the 30 ps offset is a step of the reference edge. The model runs
       from the state before the step.
     - Bench loop's correction_ratio and div32 edge count, and its check of
       the hold run's swing.
   * - Q5
     - The gm pump's zero-charge level spread by 83 to 115 mV (sigma) from
       its 1 µA mirrors, so static_phase_error missed at every corner.
     - moderate
     - gm_pump is a folded cascode with static fold sources and one
       degenerated NMOS mirror, with gm still set by Rdeg. Its DC offset
       is 40.6 mV (sigma) against 88.1 mV.
     - Bench sampler's ten mismatch samples at every corner (pending while
       it misses).
   * - G1
     - Releasing the gear moved the lock phase by up to 3.1 ps at ss, and
       settle_step read 1.147 µs.
     - serious
     - Dump cascodes drain into a follower of out, and the input pair is
       1 by 0.5 µm.
     - Bench model's gear_release_move.
