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

Every figure is a schematic-level ngspice run or the real-number model, as each table says. Nothing is drawn or extracted yet. Unless a table names another run, the figures come from the two-core clean-clone rehearsal of `.ci/run` at commit d661558 (`taskset -c 0,1`, empty HOME). Figures marked signoff sim come from `signoff sim` of one bench at one corner, with other simulations on the machine. signoff's corners are tt (1.8 V, 27 °C), ss (1.71 V, 110 °C, res and cap high) and ff (1.89 V, −40 °C, res and cap low).

### Where it stands

- The oscillator's class-B pair is on low-threshold devices with a 1.2 mA tail, so it starts within 131 ns and comes back after every step of the bank's code at every corner and at the four crossings, ss, 1.71 V, −40 °C included. After each step from band 0's settled state, judged at −40 °C and 1.71 V at every corner's process, the swing returns within 16 settling cycles of the band search (row vco_band_return). With band 0's regulated bias its small-signal Gm·Rp against band 7's tank is 1.57 to 2.23 at the crossings, and at the start-up operating point it is 1.97 at ss, 1.71 V, −40 °C against the plan's 2 (listed). A band change still takes 60 to 100 ns to settle within 2% by the 30 ns rows' measure, which stay out of reach.
- The varactor sections' biases run on a copy of the reference current, which cuts the oscillator's supply pushing at the lock point to 22, 33 and 13 MHz/V at tt, ss and ff, from 69, 116 and 57 MHz/V with the string across vdd.
- Bench model measures the tuning itself, and the tuning rows are met at tt, ss and ff and at the four crossings. The coverage was widened at both ends, so the top end at ss keeps 1.2% above 3.28 GHz and the bottom at ff 1.0% below 3.12 GHz. Its staircase reads the bands 2 to 5 MHz low at tt, which is recorded as an open item.
- The band search counts code 0 in a window of its own where its decisions end on the bracket of codes 0 and 1, so the chosen band is always the nearer of two counted codes.
- In the model, bandwidth, peaking, settling after reset and after a 1% step, the absence of a search on the step and the dead-zone margin are met at every corner.
- The sampler carries half-size dummy switches on samp_b, and the detector's block runs drive it at the tank level of the same bench's start-up run. Bench sampler meets the reference spur at every corner, with the sampler's load step on the tank as its main term. The static phase error under mismatch is not met (worst 14.6 to 16.4 ps against 10 ps), because the gm pump's own offset current spreads by about 90 nA and resizing its mirrors alone cannot cut it by the factor needed.
- The helper PFD's track dead zone is set by a ratio of MIM capacitors times the reference period. On the helper pump's charge it reads 337 to 449 ps at tt, ss and ff at both temperature ends and both supply ends, against 295 to 500 ps. The helper pump's unit sources now dump into nodes held at their outputs' voltage, so they lose at most 21 ps of a pulse.
- On transistors the split lock run settles at every corner. The ten cycles of the whole transistor loop count one div32 edge each reference period at every corner and correct beyond the trimmed oscillator's free drift by at least 0.69 of the model's correction at every corner.
- The control logic passes its reset test, its synthesis check and all 54 cases of its bench around the model. A reference watchdog clocked from div32 drops lock on the 5th div32 edge after a missing reference edge, the monitor's 16-bit read stays coherent however long its address is held, and the bench checks the oscillator's frequency against 32 times the reference whenever lock is high.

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
| ss | 2.769 to 3.321 GHz | 27.1% | 2.15%, 3.07% | band 1, 0.663 V | −113.2 MHz/V | ±10.7% | 33.0 MHz/V |
| ff | 3.088 to 3.732 GHz | 53.0% | 2.08%, 4.33% | band 6, 0.975 V | −105.6 MHz/V | ±3.1% | 12.7 MHz/V |

The supply pushing comes from two more runs in the lock band at the lock point, started from the start-up run's state with every supply of the deck (bias_gen's included) at vdd and 50 mV higher, and read over the same 16 cycles after 150 ns. With the first bias_gen, whose string ran across vdd, the same runs read 69.0, 116.3 and 57.3 MHz/V at tt, ss and ff (commit 1c07a65, with the core and bank of that time). At the crossings they read 61.3 MHz/V at ss, 1.71 V, −40 °C, which has not been traced, and −3.8 to 35.2 MHz/V at the other three (crossings run `final`, commit d661558). The band-change tail is still settling when they are read, so each figure carries about ±2 MHz/V.

Every frequency in this README is read at 50 steps a VCO cycle, where ngspice's trapezoidal rule runs an oscillator slow by its frequency warping, (2/h) atan(ωh/2) in place of ω. At 3.2 GHz that is 0.13%, or 4.2 MHz, so the circuit itself runs about that much faster, and locks about 37 mV higher in vtune, than these tables say. The runs at 25 steps a cycle read 16.7 MHz slow, and the loop bench moves their frequencies to 50 steps by the warping of their own time steps.

The specification asks for 3.12 to 3.28 GHz with 20% overlap at every corner, and all three rows are met, the top end at ss by 41 MHz (1.2%) and the bottom at ff by 32 MHz (1.0%). The bank's fixed MIM is smaller and its units larger than before, which widened the coverage at both ends, and the core's wider class-B pair adds about 28 fF across the tank, which the fixed MIM takes back. The larger band step widens the search's choice region, and the lock-range Kvco spread, the plan's ±5% item, is ±10.7% at ss. The tuning runs pass at the four crossings too (doc/crossings.md). `doc/tuning.png` is drawn by `benches/plot_tuning.py` from the three tables of this rehearsal (schematic).

![Tuning curves](doc/tuning.png)

### Loop dynamics (bench model, real-number model with block parameters from the same run)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth, every band at every lock point | 2.89 to 3.36 MHz | 2.43 to 2.84 MHz | 3.16 to 3.67 MHz | 2.25 to 3.75 MHz |
| Peaking, worst | 0.95 dB | 0.88 dB | 1.12 dB | 1.5 dB |
| Settled within 5 ps after reset, search included | 17.9 µs | 23.0 µs | 17.8 µs | 25 µs |
| Settled within 5 ps after a ±1% reference step | 0.80 µs | 0.93 µs | 0.83 µs | 1 µs |
| Searches after the step | 0 | 0 | 0 | 0 |
| Least quiet track dead zone, and the model's from fll_cp's charge | 249 ps, 384 to 396 ps | 222 ps, 331 to 352 ps | 175 ps, 433 to 439 ps | dead zone at least 50 ps above it, at most 500 ps |
| CPU of the bench, tuning and pushing runs included | 9.2 min | 8.8 min | 9.5 min | 10 min (plan) |

The held-sample slope is taken at the swing that the lock band reads at the lock point's vtune (0.818 V at tt, 0.845 V at ss, 0.828 V at ff), with the sampler driven through 20 Ω, the reactance of the tank capacitance at 3.2 GHz, at the tank level that the bench's own start-up run gives (1.093 V at tt). It comes out 15.5 mV/ps at tt, 13.9 at ss and 16.4 at ff. The oscillator's amplitude now varies less from band to band, so the swing in the bands where the loop locks fell by 5 to 11%, and the pump's degeneration was shortened from 282 to 260 µm of poly (0.885 µS at tt) to hold the loop gain. gm times the filter resistor reads 0.0247 at tt, 0.0233 at ss and 0.0259 at ff, a spread of ±5% where the plan allows ±3%. At ss the search counts code 0 at some of the lock points that it can choose, which is why settling after reset takes 23.0 µs there. Each band's lock point is moved to 3.2 GHz with Kvco scaled as the cube of frequency, because every band holds the same total capacitance at 3.2 GHz. Every band meets the bandwidth row at every lock point, so the plan's 2-bit gm code was not needed.

### Detector (bench sampler, schematic)

Bench sampler holds ref_buf, the sampler, gm_pump and bias_gen on a tank stand-in at exactly 3.2 GHz, driven through 20 Ω at 0.9 V of common mode, with one transient run and one small AC run a sample and no search.

- The reference edges step through a VCO period in eighths, two cycles a phase, and a sine A·sin(ω(t − t0)) + c fitted to the held samples gives the amplitude, the tracking delay t0 and the sampler's differential pedestal c.
- The tank then stops and is held at ±60 mV differential for three cycles each, with the pump's output held at 0.35 V and then at vdd − 0.35 V. The line through the pump's charge in the two dwells gives the held level V_L at which its net charge is zero. The static error at each window end is asin((V_L − c)/A)/ω, measured from the tracking delay, which the model already takes as the sample delay. The bench prints the worse end.
- The spur adds the magnitudes of two terms. The ripple term is the pump's current at 100 MHz at the lock phase, times the impedance at vtune of loop_filter with the bank's varactor gates (AC run), times the worst small-signal |Kvco| over the control window from a C–V run of the bank in the same AC run. The load-step term is the tank's phase modulation by the current that the sampler draws from each tank node, taken through the impulse sensitivity of a sinusoidal tank, cos θ · i_diff / (2 C_tank V_diff), with C_tank = 1/(ω²L) from the coil's inductance. The spur is 20 log10(φ1/2) of the peak phase deviation at 100 MHz.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reference spur (ripple term, load-step term) | −49.0 dBc (−78.0, −49.3) | −46.0 dBc (−75.7, −46.3) | −51.2 dBc (−69.1, −52.4) | −40 dBc |
| Static phase error, nominal | 3.3 ps | 5.2 ps | 2.4 ps | |
| Static phase error, worst of ten mismatch samples | 14.6 ps | 15.0 ps | 16.4 ps | 10 ps |
| Samples over 10 ps | 3 of 10 | 4 of 10 | 3 of 10 | |
| Held common mode against the tank's | +61 mV | +39 mV | +83 mV | ±100 mV (own row) |
| Worst small-signal \|Kvco\| over the window | 179 MHz/V | 146 MHz/V | 223 MHz/V | |
| CPU a run, nominal and samples | 24 to 29 s | 24 to 30 s | 26 to 31 s | 20 s (plan) |

The small-signal |Kvco| lies above the 106 to 113 MHz/V of the lock points, so it bounds them. The static error misses at every corner (pending item static_phase_error). It fell from 20.4 to 21.8 ps to 14.6 to 16.4 ps in this revision, in which the pump's degeneration went from 282 to 260 µm and bias_gen's varactor biases changed; the two effects have not been run apart. The pump's zero-charge level spreads by 83 to 115 mV (sigma) of held sample, about 90 nA of output current from its tails and mirrors at 1 µA a leg, while the sampler's pedestal spreads by under 1 mV. At ss, 1.71 V, −40 °C the spur read −44.0 dBc nominal before the dummy switches were added (`signoff sim` at commit 784cb86). The dummies take back a little more charge than the switches leave on the hold nodes, so the held level sits above the tank's. The own row sampler_held_common guards that level, because a fall of 0.1 V put the pump's low-side tail at the edge of saturation.

### Helper PFD dead zone (bench deadzone, schematic)

Bench deadzone drives pfd_dz in track into fll_cp in its normal gear, with bias_gen, both clocks through 50 Ω with 100 ps edges, and vtune and c1 held at mid-supply. After 1 µs, in which the ramp reference settles, it runs two cycles at each of four edge spacings a side (500 to 850 ps) and one 3 ns pulse a side, which gives the pump's own current. The dead zone of each side is the fit of the pump's charge Q = I·(e − DZ), so pulse loss in the pump counts. The least must cover half a VCO period (156 ps), the model's largest hand-over residual (89 ps at tt) and 50 ps to spare.

| Process | −40 °C, 1.71 V | −40 °C, 1.89 V | 110 °C, 1.71 V | 110 °C, 1.89 V | Limit |
|---|---|---|---|---|---|
| tt | 408.7 to 412.5 ps | 402.4 to 411.1 ps | 386.7 to 396.8 ps | 377.2 to 389.0 ps | least 295 ps, widest 500 ps |
| ss | 366.7 to 383.6 ps | 354.7 to 365.3 ps | 341.3 to 356.7 ps | 336.7 to 351.8 ps | |
| ff | 442.7 to 449.2 ps | 430.4 to 436.7 ps | 409.7 to 419.3 ps | 416.2 to 424.0 ps | |

Figures of the two-core rehearsal at commit d661558, 43 to 58 CPU-seconds a run; the clean-clone run at commit 352561d read the same to 0.1 ps. At the passive crossings (1.8 V, 27 °C) the bench read 376.0 to 392.9 ps with ss transistors and res and cap low, and 403.5 to 408.9 ps with ff transistors and res and cap high, on headers written in signoff's form (branch run, commit 53efb56). The first cut's ramp read at least 800 ps at ss, 1.71 V, −40 °C and 244 ps at ff, 1.71 V, 110 °C.

### Lock on transistors (bench loop, split run)

The loop bench measures only what its preset needs. It starts with its own start-up run of the oscillator with its real loads, on the deck of bench model's tuning runs (band 4 at the staircase's top vtune), which also gives the tank level for its detector run. No bench takes another's runs, so benches model and loop each make this run. The band search reads the counts of only the codes that the logic's rule visits, each from a short run at the preset vtune after 50 ns or more of settling, and a second window 0.2 V lower gives the band's slope. A 200 ns run of the same deck then settles the chosen band near the vtune for 3.2 GHz, because at ss the amplitude loop takes several hundred nanoseconds over a change from band 4 to band 0. Its frequency aims the first trim. Open-loop trim runs then find vtune for 3.2 GHz within 0.5 MHz on the clock deck, which is the whole deck less pfd_dz, with gm_pump and the helper pump switched off and vtune held on the loop filter, where it carries about 34 mV of the oscillator's waveform through the varactor gates. Each run continues a snapshot taken at a tank peak, with the coil's DC current and the operating point of the blocks that the snapshot lacks. vtune starts below c1 by its ripple's offset at the peak, which a 1 ns probe measures, so that its mean starts at c1 and does not drain into it during the trim. The settling run replaces the oscillator, bank, coil and dividers by behavioural stand-ins fitted to the trim points (`benches/behavioural/`), keeps clk_buf and every other block on transistors, and runs 75 reference cycles from a phase step, with c1 preset so that the filter's slow mode is not excited. Ten reference cycles of the whole transistor loop then continue the last trim run from its final state, with the first sample 30 ps late of the lock point that the settling run found. That run counts the div32 edges of every reference period and compares its correction beyond the trim's free-running drift with the model's from the same offset and residual. The trimmed oscillator still speeds up slowly over those cycles, as its amplitude loop settles, so the drift in the run is larger than the trim's and the check reads less correction than the loop gives (doc/failures.md, loop bench attempt 11). The figures of the settling run are marked as such in the table below.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band chosen, trimmed vtune and frequency | band 3, 1.008 V, 3.19999 GHz | band 1, 0.751 V, 3.20013 GHz | band 6, 1.032 V, 3.19999 GHz | |
| start_error_ps (settling run) | 50.9 ps | 49.7 ps | 52.8 ps | at least 40 ps |
| lock_error_ps over the last 30 cycles (settling run) | 1.09 ps | 0.32 ps | 0.20 ps | at most 5 ps |
| drift over the last 30 cycles (settling run) | 0.25 ps | 0.30 ps | 0.11 ps | at most 1 ps (bench) |
| agreement_pct with the model (settling run) | 29.02% | 25.18% | 38.05% | 20% |
| Error over the ten transistor cycles | 29.8 ps to 17.4 ps | 28.9 ps to 17.1 ps | 29.4 ps to 2.8 ps | |
| Free drift of the trimmed oscillator | −0.03 ps a cycle | +0.42 ps a cycle | −0.02 ps a cycle | |
| Correction beyond the drift, transistors and model | −12.1 ps, −21.8 ps | −15.6 ps, −16.2 ps | −26.4 ps, −23.6 ps | |
| correction_ratio (transistor run) | 0.55 | 0.96 | 1.12 | at least 0.5 |
| Reference periods with one div32 edge in the dead zone | 10 of 10 | 10 of 10 | 10 of 10 | 10 of 10 |
| power_mw (transistor run, clk_buf and its 200 fF included) | 10.52 mW | 9.31 mW | 12.43 mW | 36 mW at tt |
| CPU of the bench | 11.2 min | 10.1 min | 12.3 min | 25 min (plan) |

lock, lock_start, power and the two rows of the ten-cycle run are met at every corner. The agreement misses at every corner (pending item model_agreement). With the sampler's dummy switches alone it read 10.8% at tt, 20.02% at ss and 11.9% at ff (`signoff sim` at commit 6847f32), and 20.59%, 31.07% and 19.45% once the helper pump's dump followers came in (clean-clone run at commit 352561d). Those followers turn on with fll_en, which the bench raises two reference cycles into its settling and ten-cycle runs, and their tails put 2.85 fC into vtune and into c1 as they turn on. In the product fll_en rises once, at the start of acquire. This revision's oscillator, its pump degeneration and its lock points moved the figures again, and the cause at ff has not been traced. The ten transistor cycles correct beyond the trimmed oscillator's free drift by 0.55, 0.96 and 1.12 of the model's correction.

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

These figures come from `signoff sim signoff/pll.toml logic` at commit d0c6241 (model, 90.9 CPU-seconds on a shared machine), not from the rehearsal. The parameter sets in `tests/cases/` were copied from bench model's runs at tt, ss and ff on the tuning tables of the rehearsal at commit 941ada0 and block runs of the circuits of commit 1fbda7f, and were not made again from this revision's circuits. The planted fault `tests/faults/logic_count_511.patch` is caught in the rehearsal. Three deliberate test bugs of the unit tests (a torn monitor read, a lock rule that accepts any count, the watchdog unconnected) are each caught by the one case that they aim at.

### CI time

The clean-clone rehearsal of `.ci/run` at commit d661558 on two cores (`taskset -c 0,1`, empty HOME, ../shared beside it, crossing runs on the other six cores) took 53.4 minutes of wall time (3202 s) and 105.0 CPU-minutes (6245.4 s user and 57.7 s system, as `/usr/bin/time` reports for the whole run). All three planted faults were caught, in 91 s. It ended SIGNOFF FAIL on one row that was not pending, vco_freq_wander at ff (0.68 MHz against 0.2 MHz), because the ff run's steady window came before the repaired core had settled (doc/failures.md, section on the cold start). Commit aced6cd moves that window and changes nothing else that runs. A clean-clone run of `.ci/run` at commit aced6cd on all eight cores (empty HOME, nothing else on the machine) then ended SIGNOFF OPEN and exited 0 in 16.5 minutes (989 s) and 102.1 CPU-minutes (6067.1 s user and 58.8 s system), with all three faults caught in 51 s. Its figures are those of the tables above, with ff's oscillator row from that run. The last clean-clone run, of commit 8797b9d on all eight cores (empty HOME), ended SIGNOFF OPEN and exited 0 in 16.0 minutes (962 s) and 99.7 CPU-minutes (5925.8 s user and 54.3 s system), with all three faults caught and the same figures. No two-core run was made after commit d661558.

| Bench | Plan | Two cores, commit d661558 | Two cores, commit cbbd2bb |
|---|---|---|---|
| model | 10 CPU-minutes a corner | 9.2, 8.8, 9.5 | 7.6, 7.3, 8.2 |
| loop | 25 a corner | 11.2, 10.1, 12.3 | 10.4, 10.4, 11.8 |
| sampler | 20 s a sample | 14.7 for 33 runs | 14.3 for 33 runs |
| deadzone | 1 a corner | 9.7 for 12 runs | 9.7 for 12 runs |
| vco_start | | 16.2 for 3 corners and 3 band-return runs | 9.3 for 3 corners |
| logic, filter | 15 once | 0.8 | 0.8 |
| whole run | 120 CPU-minutes now, 150 built | 105.0 | 92.3 |

Bench logic has since grown from 34 to 54 cases and took 122.2 CPU-seconds in a signoff sim at commit aae22e9 on a shared machine, about 1.2 CPU-minutes more than the rehearsal's 0.8 for logic and filter together. Bench model now also makes the two pushing runs, about 1 CPU-minute a corner, and bench vco_start makes a band-return run of about 2 CPU-minutes at each corner's process at −40 °C and 1.71 V. Machines here differ by up to 2.2 times. This one ran bench model's tuning runs about 1.5 times faster than the machine of the rehearsal at commit e85fb39, which took 59.1 minutes and 115.3 CPU-minutes on two cores. On that slower machine this revision would take about 158 CPU-minutes and 80 minutes on two cores. Bench deadzone costs about 50 CPU-seconds a run, half of it the 1 µs in which pfd_dz's ramp reference settles, against the plan's 15 s a run (pending item ci_time).

## Control logic

pll_ctrl (rtl/) is synthesisable SystemVerilog clocked by ref_clk. After reset it enables bias and oscillator, waits 1 µs, and searches the eight bands with preset asserted: three decisions from code 4, each counting ÷32 edges over exactly 512 reference cycles after 16 settling cycles, and the final band is whichever of the two bracketing bands counted closer to 512, the lower code on a tie. Code 0 is never a trial code, so where the decisions end on the bracket of codes 0 and 1 it gets one more window of its own (5.28 µs), and the search then takes 21.12 µs in place of 15.84 µs. Counting it, rather than taking 2·count(1) − count(2) as before, keeps the choice to the nearer of two counted bands. Settling within 5 ps after reset then takes up to 23.0 µs at ss against 25 µs (bench model), and lock is declared about 28 µs after reset in the logic bench's case where code 0 is counted. It then releases preset into acquire in the fast gear, hands over to track after 8 quiet cycles, drops the gear after 100, and declares lock after 64 quiet cycles with the count within one of 512. Two consecutive active cycles in track are a loss. A search starts again only if lock has not returned within 2048 cycles, and a second failed search sets cal_fail. doc/logic.md has the sequence, the activity sampling, the watchdog and the bench cases in full.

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
