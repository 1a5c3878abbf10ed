# demsspll

demsspll is a 3.2 GHz integer-N sub-sampling PLL for the ADC clock of a receiver, on SKY130 at 1.71 to 1.89 V and −40 to 110 °C. A switch-and-capacitor sampler compares the oscillator with the 32nd harmonic of the 100 MHz reference, so in lock no divider sits in the loop. A helper loop with a ÷32 divider and a dead-zone PFD pulls the oscillator onto the right harmonic and then stays silent. The oscillator is a current-reuse class-B/C hybrid LC VCO after *A 0.07 mm² 2.2 mW 10 GHz Current-Reuse Class-B/C Hybrid VCO Achieving 196-dBc/Hz FoMA* (Section II), with the adaptive start-up bias of *A Tail-Current Modulated VCO with Adaptive Startup Scheme* (Section 2). Control logic clocked by the reference runs start-up, the band search, acquire and track, lock detection and a frequency monitor.

```
 ref_in ─► ref_buf ─┬─ ref_clk ─────────────────────────────────► pll_ctrl (rtl/)
                    ├─ samp ─► sampler ─► gm_pump ─┐               ▲ div32,  │ band, preset, acquire,
                    └─ ref ──► pfd_dz ─► fll_cp ───┤               │ fll_act │ gear, en, pump_en, fll_en
                                  ▲                ▼               │         ▼
                               div8 ◄─ div_tspc ◄─ div_tspc ◄─ clk_buf ─► clk_out (200 fF)
                                                                 ▲
            coil (pi model) ═ vco_core + vco_bank ◄── loop_filter (vtune, c1)
 bias_gen ─► every block (vvar0 to vvar3 to the varactor sections)
```

## Results

Every figure is a schematic-level ngspice run or the real-number model, as each table says. Nothing is drawn or extracted yet. The tables of bench model's loop dynamics, bench sampler and bench loop come from the clean-clone run of `.ci/run` at commit 2316e94 on eight cores, with an empty HOME. Unless a table names another run, the other figures come from the clean-clone runs at commit 918758d, one on two cores (`taskset -c 0,1`) and one on the other six, which gave the same figures. Figures marked signoff sim come from `signoff sim` of one bench at one corner, with other simulations on the machine. signoff's corners are tt (1.8 V, 27 °C), ss (1.71 V, 110 °C, res and cap high) and ff (1.89 V, −40 °C, res and cap low).

### Where it stands

- The oscillator's class-B pair is on low-threshold devices with a 1.2 mA tail, so it starts within 131 ns and comes back after every step of the bank's code at every corner and at the four crossings, ss, 1.71 V, −40 °C included. After each step from band 0's settled state, judged at −40 °C and 1.71 V at every corner's process, the swing returns within 16 settling cycles of the band search (row vco_band_return). With band 0's regulated bias its small-signal Gm·Rp against band 7's tank is 1.57 to 2.23 at the crossings, and at the start-up operating point it is 1.97 at ss, 1.71 V, −40 °C against the plan's 2 (listed). A band change still takes 60 to 100 ns to settle within 2% by the 30 ns rows' measure, which stay out of reach.
- The varactor sections' biases run on a copy of the reference current, which cuts the oscillator's supply pushing at the lock point to 22, 33 and 14 MHz/V at tt, ss and ff, from 69, 116 and 57 MHz/V with the string across vdd.
- Bench model measures the tuning itself, and the tuning rows are met at tt, ss and ff and at the four crossings. The coverage was widened at both ends, so the top end at ss keeps 1.2% above 3.28 GHz and the bottom at ff 1.0% below 3.12 GHz. Its staircase reads the bands 2 to 5 MHz low at tt, which is recorded as an open item.
- The band search counts code 0 in a window of its own where its decisions end on the bracket of codes 0 and 1, so the chosen band is always the nearer of two counted codes.
- In the model, bandwidth, peaking, settling after reset and the dead-zone margin are met at every corner. Both pumps are large-signal in the model, from block tables, and the detector carries its own zero-charge phase in each gear against vtune, so the lock phase moves when the gear is released. Settling with no search after a 1% step is met at tt and ss (0.864 and 0.935 µs) and misses at ff (1.157 µs), and acquisition carries vtune 0.19 to 0.29 V past the control window, where fll_cp's weakest output keeps only 37 to 73% of its mid-window current against the own row's 90%. Three attempts at the gear did not mend either, and both are listed.
- Bench model takes its sample delay and its lock-point Kvco from its own runs, and it has run at the four crossings, where every row is met but the bandwidth at ss, 1.71 V, −40 °C (3.77 MHz against 3.75 MHz) and settle_step with ff transistors and res and cap high (1.085 µs against 1 µs), both listed.
- The sampler carries half-size dummy switches on samp_b, and the detector's block runs drive it at the tank level of the same bench's start-up run. Bench sampler meets the reference spur at every corner, with the sampler's load step on the tank as its main term. gm_pump is a folded cascode with one degenerated NMOS mirror, which halves its offset. Its dump cascodes drain into a follower of its output, so its offset no longer grows with vtune, and its small input pair keeps the gear from moving the held zero, so the lock phase moves by at most 1.6 ps when the gear is released (own row gear_release_move, model with schematic block runs, clean-clone run at commit 2316e94, against 3.1 ps on the previous pump in signoff sim at ss). The static phase error under mismatch is now within 10 ps in every sample that gives a figure (worst 6.7, 9.5 and 5.9 ps at tt, ss and ff). Every operating point of every bench run is checked against the rails, and one sample at ff gives no figure because that check caught a false root in the bank's varactor feed (listed).
- The helper PFD's track dead zone is set by a ratio of MIM capacitors times the reference period. On the helper pump's charge it reads 332 to 447 ps at tt, ss and ff at both temperature ends and both supply ends, against 295 to 500 ps. The helper pump's unit sources now dump into nodes held at their outputs' voltage, so they lose at most 21 ps of a pulse.
- On transistors the split lock run settles at every corner. Both compared runs now start in lock with the pumps on and step the reference edge, and the model agrees within 5.0 to 9.7% at every corner. The ten cycles of the whole transistor loop count one div32 edge each reference period and correct beyond the held oscillator's free drift by at least 0.63 of the model's correction at every corner.
- The control logic passes its reset test, its synthesis check and all 54 cases of its bench around the model. A reference watchdog clocked from div32 drops lock on the 5th div32 edge after a missing reference edge, the monitor's 16-bit read stays coherent however long its address is held, and the bench checks the oscillator's frequency against 32 times the reference whenever lock is high. realign pulses once on every entry into acquire and at no other time.

### Oscillator (bench vco_start, schematic)

Band 4, vtune 0.9 V, with bias_gen. At ss the ripple, wander and tank level are taken over 600 to 700 ns, before the bank steps from code 4 to 0 at 700 ns and from 0 to 7 at 800 ns. tt and ff, which start within 60 ns, take the same schedule 200 ns earlier. A band change has settled when the swing stays within 2% and the frequency within 0.2 MHz of their values over the last 30 ns before the next change. The skewed sf and fs runs at tt end at 300 ns, with the bank held at code 4, and take 25 steps a VCO cycle, because only their start-up and tank level are judged.

| Corner | Start-up | Swing | Ripple | Wander | Tank DC | Core current | Band change up, down |
|---|---|---|---|---|---|---|---|
| tt | 54.8 ns | 0.761 V | 0.004% | 0.060 MHz | 1.099 V | 2.07 mA | 97.6 ns, 60.1 ns |
| ss | 130.7 ns | 0.747 V | 0.002% | 0.080 MHz | 1.013 V | 2.39 mA | 99.7 ns, 99.4 ns |
| ff | 26.7 ns | 0.808 V | 0.018% | 0.067 MHz | 1.177 V | 2.03 mA | 97.7 ns, 99.5 ns |
| sf (1.8 V, 27 °C) | 60.7 ns | | | | 1.034 V | 1.93 mA | |
| fs (1.8 V, 27 °C) | 50.6 ns | | | | 1.150 V | 2.26 mA | |

| Band return, −40 °C and 1.71 V | tt's process | ss's process | ff's process | Limit |
|---|---|---|---|---|
| Worst time for the swing to stay within 10% of its final value after a step of the code from band 0's settled state to 7, 0, 4 and 0 | 46.6 ns | 93.4 ns | 5.8 ns | 160 ns (own row vco_band_return) |

A band change that has not settled reads as the length of its 100 ns segment. The limits of the project's own rows are 1000 ns of start-up, 2% of ripple, 0.2 MHz of wander and a tank between 0.6 and 1.2 V. The tank at ff sits 23 mV under that limit, because 75 µA through the tank-level feed lifts it by about 0.17 V to keep the class-B tail out of triode at ss, 1.71 V, −40 °C.

The band-return runs are the binding rule for band changes, since each decision of the band search counts after 16 settling cycles (160 ns). They run at −40 °C and 1.71 V with each corner's process and passive corner, 175 ns a step. An operating-point deck (`benches/blocks/vco_gm.spice`) gives the core's small-signal Gm·Rp against band 7's tank alone: 2.67 at tt and 1.97 at ss, 1.71 V, −40 °C at the start-up operating point, against the plan's 2 (listed as vco_gm_start_cold), and 1.57 to 2.23 at the four crossings with band 0's regulated class-C bias, against 1.5. `doc/crossings.md` has the start-up deck, the band-return runs and the Gm·Rp deck at the four crossings.

### Tuning (bench model's tuning runs, schematic bank with the real clk_buf, sampler and bias_gen)

Bench model measures the tuning table itself and prints the tuning rows from it. One start-up run of 400 ns in band 4 gives the state from which each band runs a staircase of vtune from the top down, after 2 ns in band 4, 50 ns in bands 3 and 5, 60 ns in bands 2 and 6 and 70 ns elsewhere for the band change to settle, over seven levels from rail to rail (0, 0.35 to vdd − 0.35 V in five steps, and vdd), so that the model never clamps the tuning flat. The rows are judged over the control window alone. Each level is read over 16 VCO cycles right after its step, and its frequency is moved to the level's vtune by the offset of the outer varactor sections' nodes from their settled biases. A staircase of 45 ns steps in band 3 at tt still reads 2 to 5 MHz higher after the same correction, because the swing and bias_gen's outer taps take 40 ns and more to settle after each step (pending item tune_lag).

| Corner | Bands cover | Least overlap | Step, span | Search picks | Kvco there | Lock-range Kvco spread | Supply pushing |
|---|---|---|---|---|---|---|---|
| tt | 2.919 to 3.520 GHz | 41.2% | 2.14%, 3.68% | band 3, 0.942 V | −110.4 MHz/V | ±4.5% | 22.0 MHz/V |
| ss | 2.769 to 3.321 GHz | 27.1% | 2.15%, 3.07% | band 1, 0.663 V | −113.2 MHz/V | ±7.7% | 32.6 MHz/V |
| ff | 3.088 to 3.732 GHz | 53.0% | 2.08%, 4.33% | band 6, 0.975 V | −105.6 MHz/V | ±3.0% | 13.7 MHz/V |

The supply pushing comes from two more runs in the lock band at the lock point, started from the start-up run's state with every supply of the deck (bias_gen's included) at vdd and 50 mV higher, and read over the same 16 cycles after 150 ns. With the first bias_gen, whose string ran across vdd, the same runs read 69.0, 116.3 and 57.3 MHz/V at tt, ss and ff (commit 1c07a65, with the core and bank of that time). At the crossings they read 61.3 MHz/V at ss, 1.71 V, −40 °C, which has not been traced, and −3.8 to 35.2 MHz/V at the other three (crossings run `final`, commit d661558). The band-change tail is still settling when they are read, so each figure carries about ±2 MHz/V.

Every frequency in this README is read at 50 steps a VCO cycle, where ngspice's trapezoidal rule runs an oscillator slow by its frequency warping, (2/h) atan(ωh/2) in place of ω. At 3.2 GHz that is 0.13%, or 4.2 MHz, so the circuit itself runs about that much faster, and locks about 37 mV higher in vtune, than these tables say. The runs at 25 steps a cycle read 16.7 MHz slow, and the loop bench moves their frequencies to 50 steps by the warping of their own time steps.

The specification asks for 3.12 to 3.28 GHz with 20% overlap at every corner, and all three rows are met, the top end at ss by 41 MHz (1.2%) and the bottom at ff by 32 MHz (1.0%). The bank's fixed MIM is smaller and its units larger than before, which widened the coverage at both ends, and the core's wider class-B pair adds about 28 fF across the tank, which the fixed MIM takes back. The larger band step widens the search's choice region, and the lock-range Kvco spread over that region, the plan's ±5% item, is ±7.7% at ss. The tuning runs pass at the four crossings too (doc/crossings.md). `doc/tuning.png` is drawn by `benches/plot_tuning.py` from the three tables of the rehearsal at commit d661558, which these runs repeat (schematic).

![Tuning curves](doc/tuning.png)

### Loop dynamics (bench model, real-number model with block parameters from the same run)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth, every band at every lock point | 2.90 to 3.42 MHz | 2.30 to 2.74 MHz | 2.95 to 3.63 MHz | 2.25 to 3.75 MHz |
| Peaking, worst | 0.98 dB | 1.17 dB | 1.15 dB | 1.5 dB |
| Settled within 5 ps after reset, search included | 17.2 µs | 23.9 µs | 17.2 µs | 25 µs |
| Settled within 5 ps after a ±1% reference step, worst over the choice region (large-signal pumps, detector offset in each gear) | 0.864 µs | 0.935 µs | 1.157 µs (listed) | 1 µs |
| Its worst case (band, lock point, step, divider offset) | 3, 1.145 V, −1%, 156 ps | 1, 0.435 V, −1%, 0 ps | 6, 1.220 V, −1%, 39 ps | |
| Largest gap of the detector's zero-charge phase between the gears over the window (own row gear_release_move) | 1.36 ps | 1.61 ps | 1.28 ps | at most 2.5 ps |
| Least share of fll_cp's mid-window current over acquisition's reach (own row fll_cp_range) | 66.7% | 72.5% | 36.5% | at least 90% (listed) |
| Its worst case (band, lock point, step, divider offset) | 3, 1.145 V, −1%, 0 ps | 1, 1.051 V, −1%, 117 ps | 6, 1.220 V, −1%, 39 ps | |
| Searches after the step, judged runs | 0, 80 | 0, 80 | 0, 80 | 0 |
| Furthest vtune goes past the control window | 211 mV | 187 mV | 285 mV | |
| Least quiet track dead zone, and the model's from fll_cp's charge | 215 ps, 380 to 392 ps | 234 ps, 325 to 347 ps | 257 ps, 431 to 437 ps | dead zone at least 50 ps above it, at most 500 ps |
| Sample delay, from the detector's block run | 449 ps | 680 ps | 313 ps | |
| Lock-point Kvco, staircase and trims | −110.4, −113.5 MHz/V | −113.2, −114.8 MHz/V | −105.6, −106.2 MHz/V | |
| First div32 edge after realign, against the next reference edge | −9 ps | 300 ps | −163 ps | |
| CPU of the bench, tuning, pushing, trim and offset runs included | 18.1 min | 16.4 min | 19.5 min | 10 min (plan) |

The held-sample slope is taken at the swing that the lock band reads at the lock point's vtune (0.818 V at tt, 0.845 V at ss, 0.828 V at ff), with the sampler driven through 20 Ω, the reactance of the tank capacitance at 3.2 GHz, at the tank level that the bench's own start-up run gives (1.093 V at tt). gm times the filter resistor reads 0.0247 at tt, 0.0201 at ss and 0.0272 at ff (the pump run's gm, with ideal held inputs), a spread of ±15% where the plan allows ±3%, and the held slope takes up part of it (pending item gm_r_spread). Each band's lock point is moved to 3.2 GHz with Kvco scaled as the cube of frequency, because every band holds the same total capacitance at 3.2 GHz. Every band meets the bandwidth row at every lock point, so the plan's 2-bit gm code was not needed.

The search's choice region is derived once, from one count of error on either side of the midpoint between two bands, and the bandwidth rows, the Kvco spread and the relock cases all use it. The relock cases force the band through CONTROL and lock at the edges of every choosable band's region, at two points inside it and at the lock point whose step ends at the control window's end, and then step the reference by ±1% at eight divider offsets. The worst case at every corner is a −1% step that ends at the window's top, where Kvco falls to about 40% of its value inside. There the gear's acquisition carries vtune 0.2 to 0.33 V past the window. Two changes bring it within 1 µs:

- On every entry into acquire, pll_ctrl's realign holds the three dividers at 3 of their 32 counts and clears pfd_dz for one reference cycle, so div32 restarts within about a VCO period of the next reference edge instead of the 0.9 to 1.3 ns behind that a loss leaves. The model places that edge where the divider's block run in the same bench puts it.
- The gear keeps 3R/8 of the filter in place of R/4, the helper pump's integral gear current is 1.5 times what it was and the gm pump's gear gm about 28 times its normal gm.

Without the realignment, no gear setting tried met 1 µs at ss (about 2 µs). No transistor run enters acquire yet, so the realignment is shown in block runs and the model alone (listed as realign_loop). The filter's resistors stay within 1% over the window widened by the overshoot.

Both pumps are large-signal in the model. Bench model's pump run climbs a staircase of nine held levels from −swing to +swing in the normal gear and comes back down it in the gear, two reference cycles a level, and the model interpolates the pump's charge a period at the held sample. The gear's charge levels off above about 0.15 V of held sample at about ten times the normal gm, where its slope at zero is 26 to 31 times. fll_cp's run sweeps vtune and c1 together from rail to rail in each gear, and the model takes each of the four outputs' current at its own node. The own row fll_cp_range asks every output to keep 90% of its mid-window current over the range that vtune and c1 reach while acquire or the gear is high. That range is 0.24 to 1.55 V at tt, about 0.1 V past each end of the control window, and the gear's dn output into vtune falls first. On the same block runs, with the old gm pump (signoff sim of bench model at the revision of commit 30169f3, before the new pump was merged, model), the two models read:

| Corner | settle_step, large-signal | settle_step, linear | fll_cp_range, large-signal | Furthest past the window |
|---|---|---|---|---|
| tt | 0.884 µs | 0.864 µs | 66.7% | 211 mV |
| ss | 0.895 µs | 0.925 µs | 72.6% | 187 mV |
| ff | 1.157 µs | 0.854 µs | 36.2% | 286 mV |

Most of the excursion is not a frequency overshoot. The loop reacts to a pulse only in the cycles that follow it, so two to four cycles of a 1% error build up before the oscillator reaches its new frequency, and each gear pulse of 630 µA lifts vtune through C2 and the varactor gates by about 0.25 V before R takes the charge to C1. Three attempts at the gear's resistor tap, fll_cp's gear currents and the gm pump's gear gm found no setting that holds fll_cp_range at any corner with settle_step within 1 µs (doc/failures.md), so both rows are listed. CI's figures on the new pump are in the table above.

The detector's offset comes from a run of its own in the same bench. ref_buf, the sampler and gm_pump sit on a tank stand-in at exactly 3.2 GHz at the bench's swing and tank level, out is held at five levels across the control window in each gear, and the reference edges dwell at two sampling phases 6 ps either side of the held zero. The zero-charge phase at each level, as a time after the normal gear's held zero, goes into the model, which shifts its held sample by the value of the gear it is in at its vtune. The gear takes away most of the pump's output-referred offset, so the largest gap between the two gears is how far the lock phase moves when the gear is released, about 1.5 µs after a 1% step. The own row gear_release_move holds it to 2.5 ps, half the settling rows' 5 ps. Runs from lock at one point in one gear, such as the bandwidth cases, start at the detector's offset there.

The model's sample delay is the detector's own, from the fall of gate, where the pump window closes, to the fall of samp, less the phase at which the held sample crosses zero. The model took a nominal 250 ps before. Its lock-point Kvco comes from bench loop's search point, settle and trims, run in bench model's lock band from its own start-up run, and the table is scaled about each band's lock point by the trims' Kvco over the staircase's (1.029, 1.014 and 1.006). The trims land within 20 mV of each other, so the routine takes the search point's slope, as bench loop does (listed as kvco_trim_span). `make model-crossings` runs the whole bench at the four crossings, recorded in `doc/crossings.md`.

### Detector (bench sampler, schematic)

Bench sampler holds ref_buf, the sampler, gm_pump and bias_gen on a tank stand-in at exactly 3.2 GHz, driven through 20 Ω at 0.9 V of common mode, with one transient run and one small AC run a sample and no search.

- The reference edges step through a VCO period in eighths, two cycles a phase, and a sine A·sin(ω(t − t0)) + c fitted to the held samples gives the amplitude, the tracking delay t0 and the sampler's differential pedestal c.
- The tank then stops and is held at ±60 mV differential for three cycles each, with the pump's output held at 0.35 V and then at vdd − 0.35 V. The line through the pump's charge in the two dwells gives the held level V_L at which its net charge is zero. The static error at each window end is asin((V_L − c)/A)/ω, measured from the tracking delay, which the model already takes as the sample delay. The bench prints the worse end.
- The spur adds the magnitudes of two terms. The ripple term is the pump's current at 100 MHz at the lock phase, times the impedance at vtune of loop_filter with the bank's varactor gates (AC run), times the worst small-signal |Kvco| over the control window from a C–V run of the bank in the same AC run. The load-step term is the tank's phase modulation by the current that the sampler draws from each tank node, taken through the impulse sensitivity of a sinusoidal tank, cos θ · i_diff / (2 C_tank V_diff), with C_tank = 1/(ω²L) from the coil's inductance. The spur is 20 log10(φ1/2) of the peak phase deviation at 100 MHz.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reference spur (ripple term, load-step term) | −49.3 dBc (−74.8, −49.8) | −46.2 dBc (−82.6, −46.4) | −51.5 dBc (−66.4, −53.2) | −40 dBc |
| Static phase error, nominal | 3.2 ps | 6.2 ps | 2.0 ps | |
| Static phase error, worst of ten mismatch samples | 6.7 ps | 9.5 ps | 5.9 ps (nine samples) | 10 ps |
| Samples over 10 ps | 0 of 10 | 0 of 10 | 0 of 9 | |
| Held common mode against the tank's | +70 mV | +45 mV | +95 mV | ±100 mV (own row) |
| Worst small-signal \|Kvco\| over the window | 179 MHz/V | 147 MHz/V | 224 MHz/V | |
| CPU a run, nominal and samples | 30 to 40 s | | | 20 s (plan) |

These figures come from the clean-clone run at commit 2316e94. The small-signal |Kvco| lies above the 106 to 113 MHz/V of the lock points, so it bounds them. The static error is met in every sample that gives a figure, against 9.4, 14.0 and 7.1 ps before the dump follower and the small input pair and 14.6 to 16.4 ps with the first pump. The row stays listed (pending item static_phase_error) because sample 9 at ff gives no figure, because the operating point of its AC run put the swept bank's varactor node v3n at 1.4e9 V, a false root of the bank's short poly feed, which the rails check now catches. At ss, 1.71 V, −40 °C the spur read −44.0 dBc nominal before the dummy switches were added (`signoff sim` at commit 784cb86). The dummies take back a little more charge than the switches leave on the hold nodes, so the held level sits above the tank's, by more at ff, where the switches carry the most charge. The own row sampler_held_common guards that level, because a fall of 0.1 V put the pump's low-side tail at the edge of saturation.

gm_pump is a folded cascode. The input pair's drains feed the sources of the PMOS cascodes, which static fold sources of 2.1 µA supply, so no PMOS mirror sits in the signal path. One side reaches the output through an NMOS mirror with about 64 kΩ of poly in each source, which the gear shorts, and the other side reaches it directly. The fold sources and the tails carry no signal and are long for matching. gm is still 2/Rdeg of the filter's poly, and Rgear's island is held at vss out of gear. The input pair is 1 by 0.5 µm with 2 fF of MIM on each input. A larger gate let the gear, whose tails, switches and Rgear load the pair's sources, move the held zero by 1.4 to 1.9 ps (experiment decks of ref_buf, sampler and gm_pump at ss, schematic, not committed). Each leg's current is steered to out or to a dump cascode, and the dump cascodes drain into a node that an nfet and a pfet follower pair hold at out's level. Draining into the rails, the cascodes' drain-induced shift moved the fold node and the NMOS leg at every switch, and the charge that this took from out made an offset that grew by 5.9 ps over the control window at ss (the same decks). The degeneration nodes carry the drain junction of an off pfet as a clamp against the poly's false root at hundreds of volts, because the smallest pd2nw diode stopped the settling run's time step. On experiment decks of the pump alone with its earlier 2 by 1 µm input pair and no follower (kit corner headers, commit 2df0e8a, not committed), which were not rerun, its DC offset was 40.6 mV (sigma, 30 seeds at tt) against 88.1 mV, its gm 0.893, 0.744 and 1.095 µS at tt, ss and ff (within 1.7% of the old pump's), and its first window in the gear carried 1.02 of the settled charge at every corner, against 0.80 to 0.87. In the normal gear the first window after a 0.3 or 0.6 V step carried 0.69 to 1.26 of the settled charge (listed as gm_pump_settling).

### Helper PFD dead zone (bench deadzone, schematic)

Bench deadzone drives pfd_dz in track into fll_cp in its normal gear, with bias_gen, both clocks through 50 Ω with 100 ps edges, and vtune and c1 held at mid-supply. After 1 µs, in which the ramp reference settles, it runs two cycles at each of four edge spacings a side (500 to 850 ps) and one 3 ns pulse a side, which gives the pump's own current. The dead zone of each side is the fit of the pump's charge Q = I·(e − DZ), so pulse loss in the pump counts. The least must cover half a VCO period (156 ps), the model's largest hand-over residual (89 ps at tt) and 50 ps to spare.

| Process | −40 °C, 1.71 V | −40 °C, 1.89 V | 110 °C, 1.71 V | 110 °C, 1.89 V | Limit |
|---|---|---|---|---|---|
| tt | 406.9 to 408.1 ps | 401.3 to 409.0 ps | 383.1 to 392.6 ps | 374.0 to 384.4 ps | least 295 ps, widest 500 ps |
| ss | 365.3 to 379.8 ps | 352.2 to 360.5 ps | 336.0 to 351.2 ps | 332.4 to 346.8 ps | |
| ff | 440.5 to 447.3 ps | 428.3 to 434.5 ps | 406.8 to 416.4 ps | 413.7 to 421.8 ps | |

Figures of the clean-clone runs at commit 918758d, 45 to 59 CPU-seconds a run on two cores. The realign gate in pfd_dz's reset path narrowed them by 1 to 5 ps against the rehearsal at commit d661558. At the passive crossings (1.8 V, 27 °C) the bench read 376.0 to 392.9 ps with ss transistors and res and cap low, and 403.5 to 408.9 ps with ff transistors and res and cap high, on headers written in signoff's form (branch run, commit 53efb56). The first cut's ramp read at least 800 ps at ss, 1.71 V, −40 °C and 244 ps at ff, 1.71 V, 110 °C.

### Lock on transistors (bench loop, split run)

The loop bench measures only what its preset needs. It starts with its own start-up run of the oscillator with its real loads, on the deck of bench model's tuning runs (band 4 at the staircase's top vtune), which also gives the tank level for its detector run. No bench takes another's runs, so benches model and loop each make this run. The band search reads the counts of only the codes that the logic's rule visits, each from a short run at the preset vtune after 50 ns or more of settling, and a second window 0.2 V lower gives the band's slope. A 200 ns run of the same deck then settles the chosen band near the vtune for 3.2 GHz, because at ss the amplitude loop takes several hundred nanoseconds over a change from band 4 to band 0. Its frequency aims the first trim. Open-loop trim runs then find vtune for 3.2 GHz within 0.5 MHz on the clock deck, which is the whole deck less pfd_dz, with gm_pump and the helper pump switched off and vtune held on the loop filter, where it carries about 34 mV of the oscillator's waveform through the varactor gates. Each run continues a snapshot taken at a tank peak, with the coil's DC current and the operating point of the blocks that the snapshot lacks. vtune starts below c1 by its ripple's offset at the peak, which a 1 ns probe measures, so that its mean starts at c1 and does not drain into it during the trim. The settling run replaces the oscillator, bank, coil and dividers by behavioural stand-ins fitted to the trim points (`benches/behavioural/`) and keeps clk_buf and every other block on transistors. Both compared runs start in lock. pump_en and fll_en are high from the operating point, pfd_dz's output latches start low, and the run starts where a reference cycle of lock has ref and div32 low and the pump's window open. After three reference cycles every later edge of the reference source moves by the step, 55 ps in the settling run and 30 ps in the ten cycles, and the model runs from the state at the sample before the step with the same step of its own reference. The ten cycles of the whole transistor loop continue a hold run, which runs the last trim's clock deck on for seven reference cycles, and the bench fails when the hold's swing still moves by more than 0.02% a reference period over its last three periods, or when pfd_dz drives fll_cp in either run. That run counts the div32 edges of every reference period and compares its correction beyond the trim's free-running drift with the model's. A step from lock excites the filter's slow mode, so the settling run is judged settled by the drift of its gap to the model's record over the last 30 cycles (at most 1 ps). The figures of the settling run are marked as such in the table below.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band chosen, trimmed vtune and frequency | band 3, 1.008 V, 3.19999 GHz | band 1, 0.750 V, 3.20012 GHz | band 6, 1.031 V, 3.20000 GHz | |
| start_error_ps (settling run) | 55.1 ps | 56.9 ps | 56.7 ps | at least 40 ps |
| lock_error_ps over the last 30 cycles (settling run) | 2.42 ps | 1.79 ps | 2.62 ps | at most 5 ps |
| Drift of the run over the last 30 cycles (settling run, the slow mode of R and C1) | 2.39 ps | 1.84 ps | 2.57 ps | the gap to the model's record at most 1 ps (bench) |
| agreement_pct with the model (settling run) | 11.33% | 9.73% | 8.52% | 20% |
| Error over the ten transistor cycles | 33.2 ps to 23.9 ps | 30.9 ps to 22.2 ps | 28.1 ps to 3.8 ps | |
| Free drift of the held oscillator | +0.51 ps a cycle | +0.33 ps a cycle | +0.02 ps a cycle | |
| Correction beyond the drift, transistors and model | −14.4 ps, −25.1 ps | −12.1 ps, −19.3 ps | −24.4 ps, −22.4 ps | |
| correction_ratio (transistor run) | 0.58 | 0.63 | 1.09 | at least 0.5 |
| Reference periods with one div32 edge in the dead zone | 10 of 10 | 10 of 10 | 10 of 10 | 10 of 10 |
| power_mw (transistor run, clk_buf and its 200 fF included) | 10.63 mW | 9.40 mW | 12.56 mW | 36 mW at tt |
| CPU of the bench | 13.9 min | 12.4 min | 15.3 min | 9 min (plan) |

lock, lock_start, power, the agreement and the two rows of the ten-cycle run are met at every corner. Before both compared runs started in lock, the agreement missed. With the sampler's dummy switches alone it read 10.8% at tt, 20.02% at ss and 11.9% at ff (`signoff sim` at commit 6847f32), and 20.59%, 31.07% and 19.45% once the helper pump's dump followers came in (clean-clone run at commit 352561d). Those followers turn on with fll_en, which the bench raises two reference cycles into its settling and ten-cycle runs, and their tails put 2.85 fC into vtune and into c1 as they turn on. In the product fll_en rises once, at the start of acquire. The oscillator's repair, the pump's degeneration and the new lock points moved the figures to 29.02%, 25.18% and 38.05% (rehearsal at commit d661558), and this revision moved them to 29.64%, 28.74% and 38.45%. It changed the model's sample delay (now measured, in place of 250 ps), the filter's resistor segments and the gear's pump sizes, and the move has not been traced to one of them, nor the rise at ff. The ten transistor cycles correct beyond the trimmed oscillator's free drift by 0.55, 0.92 and 1.12 of the model's correction.

`doc/lock_corners.png` overlays the model on the settling runs at the three corners. It is drawn by `benches/plot_lock.py` from the settling runs and model records of the two-core clean-clone rehearsal at commit d661558 (schematic and model).

![Lock transients, model and settling runs](doc/lock_corners.png)

### Control logic (bench logic)

| Figure | Value | Limit |
|---|---|---|
| Unknown outputs after reset (Icarus) | 0 | 0 |
| Cases in the self-checking bench around the model | 54 | at least 10 |
| Failed cases | 0 | 0 |
| Cases where calibration cannot succeed, each flagged with cal_fail | 11 | at least 1 |
| Yosys cells (generic gates, read_slang), latches | 1486, none | |
| realign pulses, and entries into acquire, over all cases | 578, 578 | one for each entry, none otherwise |
| Lock low after the first missing reference edge | 5th div32 edge, 40.3 ns | |
| Lock back after a loss with no search (1.5 ns phase step, tt) | 5.27 µs | |

These figures come from bench logic in the clean-clone runs at commit 918758d (model, 117.9 CPU-seconds), where lock came back 5.44, 6.06 and 10.60 µs after it fell for reference gaps of 5, 50 and 500 cycles. The parameter sets in `tests/cases/` were copied from bench model's runs at tt, ss and ff on the tuning tables of the rehearsal at commit 941ada0 and block runs of the circuits of commit 1fbda7f, and were not made again from this revision's circuits. The planted fault `tests/faults/logic_count_511.patch` is caught in the rehearsal. Three deliberate test bugs of the unit tests (a torn monitor read, a lock rule that accepts any count, the watchdog unconnected) are each caught by the one case that they aim at.

### CI time

The last clean-clone runs of `.ci/run`, at commit a0971d5 (empty HOME, ../shared beside it, nothing else on the machine), ended SIGNOFF OPEN and exited 0, with 35 of 44 spec items passed, all three planted faults caught and every figure equal to the runs at commit 2316e94, from which the bench figures of this README marked as the clean-clone run come. On all eight cores the run took 28.7 minutes (1722 s) and 178.8 CPU-minutes (10629.9 s user and 96.9 s system), with the faults caught in 68 s. On two cores (`taskset -c 0,1`) it took 87.0 minutes (5220 s) and 170.2 CPU-minutes (10122.0 s user and 91.2 s system), with the faults caught in 153 s, three minutes inside the 90 minutes of the two-core gate. The same work at commit 2316e94 took 22.5 minutes and 145.5 CPU-minutes on eight cores and 67.1 minutes and 130.7 CPU-minutes on two. vco_start and deadzone, whose circuits did not change, took 15 to 19% more CPU on two cores than then and the whole run 30% more, so most of the growth is this machine's speed on the day of the later runs, and the rest was not traced. The run at commit 905a26d, on a machine that ran about twice as slow, had taken 60.2 minutes and 357.0 CPU-minutes on eight cores. Against 918758d the CPU grew mostly in bench model, by the folded pump's and the pumps' table runs and by the detector's offset run, about 4 CPU-minutes a corner. The whole run is 1.3 to 1.7 times the plan's ceiling of 103 CPU-minutes on the developers' machine, and on the slowest machine met (1.85 times slower than this one at commit 2316e94) the two-core run would take about two hours, at CI's limit (pending item ci_time).

The clean-clone run of `.ci/run` at commit 918758d on two cores (`taskset -c 0,1`, empty HOME, ../shared beside it) took 60.9 minutes of wall time (3654 s) and 120.0 CPU-minutes (7130.2 s user and 71.4 s system, as `/usr/bin/time` reports for the whole run), two seconds over the plan's limit of 120. It ended SIGNOFF OPEN and exited 0, with all three planted faults caught in 105 s. A second clean clone ran at the same time on the other six cores (`taskset -c 2-7`) and gave the same figures in 22.8 minutes and 128.1 CPU-minutes, so the two runs shared the machine. The last clean-clone run, of commit ba31876 (which differs from 918758d only in documents) on all eight cores with nothing else on the machine, ended SIGNOFF OPEN and exited 0 in 18.4 minutes (1105 s) and 118.1 CPU-minutes (7016.3 s user and 66.9 s system), with all three faults caught in 59 s and the same figures. A final clean-clone run of commit 0616064 (documents only after ba31876) on all eight cores ended SIGNOFF OPEN and exited 0 in 20.5 minutes (1227 s) and 129.9 CPU-minutes (7724.0 s user and 72.9 s system), with the same figures and all faults caught, so the same work reads 118 to 130 CPU-minutes from run to run on this machine, at or above the plan's 120. The CPU rose by 15 CPU-minutes against the rehearsal at commit d661558, mostly in bench model, which now runs bench loop's search point, settle and trims in its lock band (1.5 to 2.7 CPU-minutes a corner) and 80 relock runs a corner (about 1).

| Bench | Plan | Two cores, commit a0971d5 | Two cores, commit 918758d | Two cores, commit d661558 |
|---|---|---|---|---|
| model | 10 CPU-minutes a corner | 20.6, 18.9, 22.1 | 13.8, 12.1, 14.3 | 9.2, 8.8, 9.5 |
| loop | 25 a corner | 17.1, 16.2, 17.5 | 11.7, 10.7, 12.7 | 11.2, 10.1, 12.3 |
| sampler | 20 s a sample | 21.2 for 33 runs | 14.1 for 33 runs | 14.7 for 33 runs |
| deadzone | 1 a corner | 10.8 for 12 runs | 10.1 for 12 runs | 9.7 for 12 runs |
| vco_start | | 18.9 for 3 corners and 3 band-return runs | 15.5 for 3 corners and 3 band-return runs | 16.2 |
| logic, filter | 15 once | 1.7 | 1.6 | 0.8 |
| whole run | 120 CPU-minutes now, 150 built | 170.2 | 120.0 | 105.0 |

Machines here differ by up to 2.2 times. This one ran bench model's tuning runs about 1.5 times faster than the machine of the rehearsal at commit e85fb39, which took 59.1 minutes and 115.3 CPU-minutes on two cores. On that slower machine this revision would take about 180 CPU-minutes and 90 minutes on two cores (pending items model_cpu and ci_time).

## Control logic

pll_ctrl (rtl/) is synthesisable SystemVerilog clocked by ref_clk. After reset it enables bias and oscillator, waits 1 µs, and searches the eight bands with preset asserted: three decisions from code 4, each counting ÷32 edges over exactly 512 reference cycles after 16 settling cycles, and the final band is whichever of the two bracketing bands counted closer to 512, the lower code on a tie. Code 0 is never a trial code, so where the decisions end on the bracket of codes 0 and 1 it gets one more window of its own (5.28 µs), and the search then takes 21.12 µs in place of 15.84 µs. Counting it, rather than taking 2·count(1) − count(2) as before, keeps the choice to the nearer of two counted bands. Settling within 5 ps after reset then takes up to 22.8 µs at ss against 25 µs (bench model), and lock is declared about 28 µs after reset in the logic bench's case where code 0 is counted. It then releases preset into acquire in the fast gear, hands over to track after 8 quiet cycles, drops the gear after 100, and declares lock after 64 quiet cycles with the count within one of 512. Two consecutive active cycles in track are a loss. A search starts again only if lock has not returned within 2048 cycles, and a second failed search sets cal_fail. The band is chosen at the die temperature of the search and kept while lock holds. A later move of the temperature across much of the specified range can put 3.2 GHz outside the chosen band's control window, where the loop is not characterised. Writing restart with force clear after such a move runs the search again and chooses the band at the new temperature. doc/logic.md has the sequence, the activity sampling, the watchdog and the bench cases in full.

After a loss that needs no search, lock returns only once acquire has ended, track has begun and its first 512-cycle window counts within one of 512 with the last 64 cycles quiet. The logic bench measures 5.27 µs from lock falling to lock rising for a 1.5 ns reference phase step at tt.

On every entry into acquire, realign is high for exactly one reference cycle from a flop, so it falls just after a rising reference edge. It holds div_tspc, div_tspc and div8 at 3 of their 32 counts (both TSPC outputs low and div8's three outputs high) and clears pfd_dz's flip-flops, so that the reference edge at its fall pairs with nothing and div32 rises on the 29th VCO edge after the release. Two slow inverters in each TSPC stage delay the release by about 0.2 ns at tt. With the logic's delay taken as 0.3 ns, the first div32 edge comes 7 ps before the next reference edge at tt, 299 ps after it at ss and 155 ps before it at ff, and 293 ps after it at ss, 1.71 V, −40 °C (mean over four phases of the release against the VCO, each phase within ±117 ps of the mean; divider block deck, commit b24e094), where a loss in track leaves it 0.9 to 1.3 ns behind. Bench model takes that offset from its own block run (realign_offset_s).

Every lock and loss rule is clocked by the reference, so a reference watchdog clocked from div32 covers a missing reference. It samples a two-bit Gray count of reference edges, which changes by one bit an edge and so stays safe when div32 samples it within the ±0.2 ns that lock leaves between the two edges. Three div32 edges with no change trip it, which a running reference never allows, even at the 115 MHz that div32 reaches in the search at ff. Its flag gates lock at once, so lock falls on the 5th div32 edge after the first missing reference edge (40 to 50 ns at 100 MHz, the 6th where that edge falls inside the sampling aperture). The flag holds until the reference is back and the reference domain has taken it through a synchroniser, which sets the sticky loss bit if lock had been declared and sends the sequencer back to acquire with no search. A reference that never returns leaves lock low.

The register bus is sampled on the rising edge of ref_clk, and rdata changes just after that edge and holds for the cycle, so it returns the register addressed at the previous edge. The first edge of a MONITOR_LOW read (addr at MONITOR_LOW with we low, after an edge at which it was not) takes the whole 16-bit result. While the address is held, MONITOR_LOW keeps returning the low byte taken then, and a MONITOR_HIGH read returns its high byte, so the read is coherent however long the address is held. A new result needs the address to leave MONITOR_LOW for at least one edge.

| Port | Dir | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 100 MHz reference, the logic's clock |
| rst_n | in | 1 | asynchronous assert, released synchronously to ref_clk |
| div32 | in | 1 | ÷32 output, asynchronous to ref_clk |
| fll_act | in | 1 | set-dominant activity latch of pfd_dz |
| fll_clear | out | 1 | clears fll_act after it has been sampled |
| en | out | 1 | bias and oscillator enable |
| band | out | 3 | bank code, 0 is the highest band |
| preset | out | 1 | holds vtune and c1 at mid-window during the search |
| acquire | out | 1 | helper PFD without dead zone, sampler pump off |
| gear | out | 1 | fast gear (3R/8 of the filter, both pumps raised) |
| pump_en | out | 1 | sampler gm pump enable |
| fll_en | out | 1 | helper charge-pump enable |
| realign | out | 1 | high for one reference cycle on every entry into acquire, holds ÷32 and clears pfd_dz |
| lock | out | 1 | lock declared, dropped at once by the reference watchdog |
| cal_fail | out | 1 | two searches in a row brought no lock |
| addr, wdata, we | in | 4, 8, 1 | register bus, written on the rising edge of ref_clk |
| rdata | out | 8 | read data, registered |

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x00 | [0] restart (write 1, reads 0), [1] force, [3:2] monitor window k − 9, [6:4] forced band |
| 0x1 | STATUS | ro, [1] w1c | 0x08 | [0] lock, [1] loss (sticky), [2] cal_fail, [3] gear, [6:4] state |
| 0x2 | BAND | ro | 0x04 | [2:0] band, [5:4] searches since the last lock |
| 0x3 | SEARCH_VALID | ro | 0x00 | bit n set when code n was counted in the last search |
| 0x4 to 0xB | SEARCH_ERROR0 to 7 | ro | 0x00 | count minus 512 for codes 0 to 7, two's complement, saturated |
| 0xC | MONITOR_LOW | ro | 0x00 | monitor result [7:0], taken whole on the first edge of the read |
| 0xD | MONITOR_HIGH | ro | 0x00 | monitor result [15:8] as taken at the first edge of the last MONITOR_LOW read |

The frequency monitor counts ÷32 edges over 2^k reference cycles (k = 9 to 12), so it reads 512 to 4096 in lock.

## Using it

`signoff` is a tool the project needs. It is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run signoff/pll.toml` is signed off. `SIGNOFF OPEN` means that every failed row is in `signoff/pending`, which CI prints.

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys (with read_slang) and signoff:

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs the unit tests of the measurement code, then `signoff run signoff/pll.toml` |
| `make model`, `make loop`, `make vco-start`, `make sampler`, `make deadzone` | one bench of the configuration at tt (`CORNER=ss` or `CORNER=ff` for another corner), nominal |
| `make tune` | bench model's tuning runs alone, which print the tuning rows |
| `make logic` | the logic bench: reset test, synthesis and the cases around the model |
| `make loop-full` | the whole transistor loop at one corner in place of the split run, outside CI |
| `make blocks` | every block bench at tt |
| `make crossings` | every block bench and the tuning runs at the four crossings of `doc/crossings.md`, outside CI |
| `make plot` | draws `doc/lock_corners.png` from the last loop runs |

CI runs `.ci/run`, which checks for the tools it uses, installs what is missing and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a leaf block, and `sspll.spice`, which wires them |
| `rtl/` | pll_ctrl and its blocks, one a file |
| `model/` | the real-number loop model around pll_ctrl, and the logic bench |
| `benches/characterise.py` | the one entry that signoff calls, `characterise.py BENCH` |
| `benches/model.py`, `loop.py`, `vco_start.py`, `sampler.py`, `deadzone.py`, `filter.py`, `logic.py` | each bench's runs and measurements |
| `benches/tune.py` | the tuning runs that bench model makes and prints the tuning rows from |
| `benches/blockparams.py` | the block runs that give the model its parameters at a corner |
| `benches/blocks/` | plain ngspice block benches at tt, and `benches/crossings.py` to move them |
| `benches/behavioural/` | stand-ins for the loop bench's settling run, never in the signed-off deck |
| `tests/` | unit tests, the RTL reset test, generated parameter sets (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failures, crossings, logic, plots |
