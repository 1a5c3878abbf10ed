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

Every figure is a schematic-level ngspice run or the real-number model, as each table says. Nothing is drawn or extracted yet. Unless a row names another run, the figures come from the clean-clone rehearsal of `.ci/run` at commit 1fbda7f. signoff's corners are tt (1.8 V, 27 °C), ss (1.71 V, 110 °C, res and cap high) and ff (1.89 V, −40 °C, res and cap low).

### Where it stands

- The oscillator starts and holds its swing and frequency at every corner. Its common-mode loop now runs at 2.6 ns, well inside the amplitude loop, and band 0 at ff no longer holds a limit cycle. A band change still takes 61 to 100 ns to settle against the 30 ns of the project's own rows, which stay unmet after three attempts, and at ss, 1.71 V, −40 °C the oscillator stops after a step from code 0 to 7.
- Bench model measures the tuning itself, and the tuning rows are met at tt, ss and ff. Its staircase reads the bands 2 to 5 MHz low at tt, which is recorded as an open item.
- In the model, bandwidth, peaking, settling after reset and after a 1% step, the absence of a search on the step and the dead-zone margin are met at every corner.
- On transistors the split lock run settles at every corner, and the ten cycles of the whole transistor loop count one div32 edge each reference period and correct beyond the trimmed oscillator's free drift.
- The control logic passes its reset test, its synthesis check and all 33 cases of its bench around the model.

### Oscillator (bench vco_start, schematic)

Band 4, vtune 0.9 V, with bias_gen. At ss the ripple, wander and tank level are taken over 600 to 700 ns, before the bank steps from code 4 to 0 at 700 ns and from 0 to 7 at 800 ns. tt and ff, which start within 130 ns, take the same schedule 200 ns earlier. A band change has settled when the swing stays within 2% and the frequency within 0.2 MHz of their values over the last 30 ns before the next change. The skewed sf and fs runs at tt end at 300 ns, with the bank held at code 4, because only their start-up and tank level are judged.

| Corner | Start-up | Swing | Ripple | Wander | Tank DC | Core current | Rows |
|---|---|---|---|---|---|---|---|
| tt | 126.6 ns | 0.772 V | 0.002% | 0.039 MHz | 1.023 V | 1.70 mA | met |
| ss | 213.3 ns | 0.755 V | 0.12% | 0.080 MHz | 0.934 V | 2.09 mA | met |
| ff | 71.7 ns | 0.793 V | 0.001% | 0.002 MHz | 1.111 V | 1.51 mA | met |
| sf (1.8 V, 27 °C) | 137.6 ns | 0.745 V | 0.004% | 0.032 MHz | 0.960 V | 1.63 mA | met |
| fs (1.8 V, 27 °C) | 129.3 ns | 0.800 V | 0.003% | 0.051 MHz | 1.079 V | 1.81 mA | met |

The limits of the project's own rows are 1000 ns of start-up, 2% of ripple, 0.2 MHz of wander and a tank between 0.6 and 1.2 V. `doc/crossings.md` has the same deck at the four crossings.

### Tuning (bench model's tuning runs, schematic bank with the real clk_buf, sampler and bias_gen)

Bench model measures the tuning table itself and prints the tuning rows from it. One start-up run of 400 ns in band 4 gives the state from which each band runs a staircase of vtune from the top down, over seven levels from rail to rail (0, 0.35 to vdd − 0.35 V in five steps, and vdd), so that the model never clamps the tuning flat. The rows are judged over the control window alone. Each level is read over 16 VCO cycles right after its step, and its frequency is moved to the level's vtune by the offset of the outer varactor sections' nodes from their settled biases. A staircase of 45 ns steps in band 3 at tt still reads 2 to 5 MHz higher after the same correction, because the swing and bias_gen's outer taps take 40 ns and more to settle after each step (pending item tune_lag).

| Corner | Bands cover | Least overlap | Step, span | Search picks | Kvco there | Lock-range Kvco spread |
|---|---|---|---|---|---|---|
| tt | 2.917 to 3.475 GHz | 47.2% | 1.96%, 3.75% | band 3, 0.789 V | −116.9 MHz/V | ±3.7% |
| ss | 2.768 to 3.288 GHz | 34.6% | 2.00%, 3.18% | band 0, 1.088 V | −111.1 MHz/V | ±8.9% |
| ff | 3.082 to 3.687 GHz | 57.2% | 1.93%, 4.38% | band 6, 0.884 V | −109.9 MHz/V | ±5.6% |

The specification asks for 3.12 to 3.28 GHz with 20% overlap at every corner, and all three rows are met. The lock-range Kvco spread is the plan's ±5% item, which ss misses. The plan lets the bandwidth rows decide whether the 2-bit gm code is needed, and they are met at every band and lock point, so the code was not built. At the four crossings the same bench passes at ff_hot and ff_rescap_high, and at ss_cold and ss_rescap_low it fails its steadiness check in the first windows after a band change, though the bands still cover 3.12 to 3.28 GHz with over 40% overlap (`doc/crossings.md`). `doc/tuning.png` is drawn by `benches/plot_tuning.py` from the three tables of this run.

![Tuning curves](doc/tuning.png)

### Loop dynamics (bench model, real-number model with block parameters from the same run)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth, every band at every lock point | 2.76 to 3.16 MHz | 2.50 to 2.86 MHz | 2.88 to 3.42 MHz | 2.25 to 3.75 MHz |
| Peaking, worst | 0.98 dB | 0.86 dB | 1.18 dB | 1.5 dB |
| Settled within 5 ps after reset, search included | 18.2 µs | 17.9 µs | 17.9 µs | 25 µs |
| Settled within 5 ps after a ±1% reference step | 0.84 µs | 0.82 µs | 0.84 µs | 1 µs |
| Searches after the step | 0 | 0 | 0 | 0 |
| Least quiet track dead zone, and pfd_dz's | 238 ps, 467 ps | 177 ps, 444 ps | 183 ps, 428 ps | dead zone at least 50 ps above it, at most 500 ps |

The held-sample slope is taken at the swing that the lock band reads at the lock point's vtune (0.785 V at tt, 0.800 V at ss, 0.854 V at ff), with the sampler driven through 20 Ω, the reactance of the tank capacitance at 3.2 GHz. It comes out 16.3 mV/ps at tt, 15.0 at ss and 17.6 at ff, because the sampler's tracking and hold lose more at 110 °C. gm times the filter resistor holds within 3%, and the pump's degeneration (326 µm of poly, 0.76 µS at tt) centres the gain between the ss and ff lock points. At ss the −1% step asks for a frequency below band 0, the band that the search picks there, so the −1% cases are run and reported but not judged, and for the dead zone only their hand-over after reset counts. Each band's lock point is moved to 3.2 GHz with Kvco scaled as the cube of frequency, because every band holds the same total capacitance at 3.2 GHz. Every band meets the bandwidth row at every lock point, so the plan's 2-bit gm code was not needed.

### Lock on transistors (bench loop, split run)

The loop bench measures only what its preset needs. A start-up run of the oscillator with its real loads (the tuning runs' deck, at mid-window in band 4) gives the state that every later run starts from. The band search reads the counts of only the codes that the logic's rule visits, each from a short run at the preset vtune, and a second window 0.2 V lower gives the band's slope. Open-loop trim runs then find vtune for 3.2 GHz on the clock deck, which is the whole deck less pfd_dz and the helper pump, with the pump switched off and vtune held on the loop filter, where it carries about 34 mV of the oscillator's waveform through the varactor gates. Each run continues a snapshot taken at a tank peak, with the coil's DC current and the operating point of the blocks that the snapshot lacks. The settling run replaces the oscillator, bank, coil and dividers by behavioural stand-ins fitted to the trim points (`benches/behavioural/`), keeps clk_buf and every other block on transistors, and runs 75 reference cycles from a phase step, with c1 preset so that the filter's slow mode is not excited. Ten reference cycles of the whole transistor loop then continue the last trim run from its final state, with the first sample 30 ps late of the lock point that the settling run found. That run counts the div32 edges of every reference period and compares its correction beyond the trim's free-running drift with the model's from the same offset and residual. The figures of the settling run are marked as such in the table below.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Search counts over codes 1 to 7, band chosen | 531 to 474, band 3 | 504 to 449, band 0 | 562 to 502, band 6 | |
| Trimmed vtune, frequency | 0.837 V, 3.19970 GHz | 1.111 V, 3.19992 GHz | 0.925 V, 3.20007 GHz | |
| start_error_ps (settling run) | 58.6 ps | 62.6 ps | 54.5 ps | at least 40 ps |
| lock_error_ps over the last 30 cycles (settling run) | 0.34 ps | 0.65 ps | 0.21 ps | at most 5 ps |
| drift over the last 30 cycles (settling run) | 0.33 ps | 0.64 ps | 0.20 ps | at most 1 ps (bench) |
| VCO cycles a reference cycle (transistor run) | 32.000 | 32.000 | 32.000 | 32 |
| Error over the ten transistor cycles | 29.2 ps to 0.7 ps | 29.8 ps to 15.8 ps | 30.6 ps to −0.2 ps | towards zero |
| First correction, transistors and model | −1.69 ps, −1.58 ps | −1.71 ps, −0.67 ps | −0.67 ps, −0.52 ps | |
| power_mw (transistor run, clk_buf and its 200 fF included) | 9.60 mW | 8.47 mW | 11.1 mW | 36 mW at tt |
| agreement_pct with the model (settling run) | 14.9% | 25.7% | 4.2% | 20% |
| CPU of the bench | 38.5 min | 40.2 min | 38.1 min | 30 min (plan) |

lock, lock_start and power are met at every corner, and the agreement is met at tt and ff. At ss it misses. The step leaves a held sample near 0.9 V, where the source of the pump's low-side input falls to about 30 mV and its tail leaves saturation, so in the first reference cycle the transistor pump moves vtune by 1.3 mV where the model's linear pump moves it by 4.1 mV. The next two cycles agree within 1%, and the model then stays ahead by what that first cycle gave it. A whole transistor run at tt on an earlier state of the circuits and the loop bench (160 cycles, the form that `make loop-full` runs) settled within 0.02 ps from a 58.5 ps step and drew 9.73 mW.

`doc/lock_corners.png` overlays the model on the settling runs at the three corners, drawn by `benches/plot_lock.py` from these runs.

![Lock transients, model and settling runs](doc/lock_corners.png)

### Control logic (bench logic)

| Figure | Value | Limit |
|---|---|---|
| Unknown outputs after reset (Icarus) | 0 | 0 |
| Cases in the self-checking bench around the model | 33 | at least 10 |
| Failed cases | 0 | 0 |
| Cases where calibration cannot succeed, each flagged with cal_fail | 3 | at least 1 |
| Yosys cells (generic gates, read_slang), latches | 1550, none | |

The parameter sets in `tests/cases/` were copied from bench model's runs at tt, ss and ff on the tuning tables of the rehearsal at commit 941ada0 and block runs of this commit's circuits. The planted fault `tests/faults/logic_count_511.patch` is caught in the rehearsal.

### CI time

The clean-clone rehearsal of `.ci/run` at commit 1fbda7f took 56 minutes of wall time on 8 cores (3334 s) and 299 CPU-minutes in all (`.ci/run` prints both), over the 45 minutes and 200 CPU-minutes that the plan allows (pending item ci_time). signoff's spec check took 47 minutes of it and its two planted faults 8 minutes. Bench loop took 38 to 40 CPU-minutes a corner, bench model 19 to 21 with its own tune run, and the planted filter fault runs bench model again at every corner. signoff started bench loop at ff only when the first of the eight benches it had started at once finished, after 17 minutes, so that run sets the wall time.

The rehearsal at commit ff52e8b, which only adds the coarser start-up runs of the tune bench and the crossings script, took 75 minutes (4517 s) and 383 CPU-minutes on a slower machine: the same loop bench at tt took 53.9 CPU-minutes against 38.5. It ended SIGNOFF FAIL, because bench tune at ff reached signoff's 20-minute time-out in its last band run. Every figure that it measured agreed with the run at 1fbda7f within 0.2% (agreement 25.75% at ss). The tune bench now has 30 minutes and bench model, which took 22.5 of its 30 minutes at ff in that run, 40. That change has not been through a whole rehearsal.

## Control logic

pll_ctrl (rtl/) is synthesisable SystemVerilog clocked by ref_clk. After reset it enables bias and oscillator, waits 1 µs, and searches the eight bands with preset asserted: three decisions from code 4, each counting ÷32 edges over exactly 512 reference cycles, and the final band is whichever of the two bracketing bands counted closer to 512 (code 0 is never counted, its count is taken as 2·count(1) − count(2)). It then releases preset into acquire in the fast gear, hands over to track after 8 quiet cycles, drops the gear after 100, and declares lock after 64 quiet cycles with the count within one of 512. Two consecutive active cycles in track are a loss. A search starts again only if lock has not returned within 2048 cycles, and a second failed search sets cal_fail. doc/logic.md has the sequence, the activity sampling and the bench cases in full.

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
| gear | out | 1 | fast gear (R/4, both pumps ×16) |
| pump_en | out | 1 | sampler gm pump enable |
| fll_en | out | 1 | helper charge-pump enable |
| lock | out | 1 | lock declared |
| cal_fail | out | 1 | two searches in a row brought no lock |
| addr, wdata, we | in | 4, 8, 1 | register bus, written on the rising edge of ref_clk |
| rdata | out | 8 | read data, registered |

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x00 | [0] restart (write 1, reads 0), [1] force, [3:2] monitor window k − 9, [6:4] forced band |
| 0x1 | STATUS | ro, [1] w1c | 0x08 | [0] lock, [1] loss (sticky), [2] cal_fail, [3] gear, [6:4] state |
| 0x2 | BAND | ro | 0x04 | [2:0] band, [5:4] searches since the last lock |
| 0x3 | SEARCH_VALID | ro | 0x00 | bit n set when SEARCH_ERROR n holds a result of the last search |
| 0x4 to 0xB | SEARCH_ERROR0 to 7 | ro | 0x00 | count minus 512 for codes 0 to 7, two's complement, saturated |
| 0xC | MONITOR_LOW | ro | 0x00 | monitor result [7:0], copies [15:8] to MONITOR_HIGH |
| 0xD | MONITOR_HIGH | ro | 0x00 | monitor result [15:8] as held at the last MONITOR_LOW read |

The frequency monitor counts ÷32 edges over 2^k reference cycles (k = 9 to 12), so it reads 512 to 4096 in lock.

## Using it

`signoff` is a tool the project needs. It is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run signoff/pll.toml` is signed off. `SIGNOFF OPEN` means that every failed row is in `signoff/pending`, which CI prints.

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys (with read_slang) and signoff:

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs the unit tests of the measurement code, then `signoff run signoff/pll.toml` |
| `make model`, `make loop`, `make vco-start` | one bench of the configuration at tt (`CORNER=ss` or `CORNER=ff` for another corner) |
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
| `benches/model.py`, `loop.py`, `vco_start.py`, `filter.py`, `logic.py` | each bench's runs and measurements |
| `benches/tune.py` | the tuning runs that bench model makes and prints the tuning rows from |
| `benches/blockparams.py` | the block runs that give the model its parameters at a corner |
| `benches/blocks/` | plain ngspice block benches at tt, and `benches/crossings.py` to move them |
| `benches/behavioural/` | stand-ins for the loop bench's settling run, never in the signed-off deck |
| `tests/` | unit tests, the RTL reset test, generated parameter sets (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failures, crossings, logic, plots |
