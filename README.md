# demsspll

demsspll is a 3.2 GHz integer-N sub-sampling PLL for the ADC clock of a receiver, on SKY130 at 1.71 to 1.89 V and −40 to 110 °C. A switch-and-capacitor sampler compares the oscillator with the 32nd harmonic of the 100 MHz reference, so in lock no divider sits in the loop. A helper loop with a ÷32 divider and a dead-zone PFD pulls the oscillator onto the right harmonic and then stays silent. The oscillator is a current-reuse class-B/C hybrid LC VCO after *A 0.07 mm² 2.2 mW 10 GHz Current-Reuse Class-B/C Hybrid VCO Achieving 196-dBc/Hz FoMA* (Section II), with the adaptive start-up bias of *A Tail-Current Modulated VCO with Adaptive Startup Scheme* (Section 2).

```
 ref_in ─► ref_buf ─┬─ ref_clk ───────────────────────────────► control logic
                    ├─ samp ─► sampler ─► gm_pump ─┐             ▲ div32, fll_act
                    └─ ref ──► pfd_dz ─► fll_cp ───┤             │
                                  ▲                ▼             │
                               div8 ◄─ div_tspc ◄─ div_tspc ◄─ clk_buf ─► clk_out (200 fF)
                                                                 ▲
            coil (pi model) ═ vco_core + vco_bank ◄── loop_filter (vtune, c1)
 bias_gen ─► every block
```

## Results

Every figure below is a schematic-level ngspice run at tt (1.8 V, 27 °C) unless the run names another corner. Nothing is drawn or extracted yet, and the real-number model, the noise budget and the control logic are not written, so their rows stand in `signoff/pending`.

### Closed loop on transistors

The loop bench (`benches/characterise.py --loop`, bench loop of `signoff/pll.toml`) builds the whole transistor deck, with every leaf block and no behavioural part, and starts it in track at the normal gear from band 4 and a vtune that it trims for 3.2 GHz in short open-loop runs. The first sample is taken about 65 ps early of the lock point, and the run goes on for 150 reference cycles at 6.25 ps steps (50 a VCO cycle, trap). The bench fails if the divider starts outside the track dead zone or the loop settles on another harmonic.

LOOPTABLE

![Lock transient at tt](doc/lock_tt.png)

### Blocks

| Block | Figure | Value | Run |
|---|---|---|---|
| vco_core | start-up to 90% of swing, regulated swing, core current | 70.6 ns, 0.79 V peak differential, 1.64 mA | `benches/blocks/vco_startup.spice` |
| vco_core | start-up and tank DC level at sf and fs | 72.5 ns and 0.87 V, 71.3 ns and 0.98 V | bench vco_start of `signoff/pll.toml` |
| vco_bank | coverage over the eight bands, least overlap of adjacent bands, Kvco at 3.2 GHz (band 4) | 3.015 to 3.440 GHz, 50.5%, −116 MHz/V, with estimated loads of 30 fF a side | `benches/blocks/vco_tune.spice` |
| vco_bank | varactor C–V midpoint at tt, ss, ff | 0.847, 0.799, 0.885 V | `benches/blocks/varactor_cv.spice` |
| clk_buf | clk_out rise and fall into 200 fF, duty, current, input capacitance | 40.9 ps, 39.5 ps, 52.7%, 3.30 mA, 12.9 fF a side | `benches/blocks/clk_buf.spice` |
| div_tspc, div8 | ÷32 from the clk_buf chain at 3.2 and 3.6 GHz | exactly 32 (8 edges in 256 cycles) | `benches/blocks/divider.spice` |
| ref_buf | samp width, samp fall time, pump window | 246 ps, 28 ps, 9.38 ns | `benches/blocks/ref_buf.spice` |
| sampler, gm_pump | held-sample slope at the lock point, average gm at normal gear and in gear | 14.7 mV/ps, 1.00 µS, 16.3 µS | `benches/blocks/detector.spice` |
| sampler | tank-side capacitance step between track and hold | 9.96 fF differential | `benches/blocks/detector.spice` |
| gm_pump | least output resistance over 0.35 to 1.45 V at 110 °C, normal gear and gear | 26.8 MΩ, 0.88 MΩ | `benches/blocks/gm_pump_rout.spice` |
| pfd_dz | dead zone in acquire and in track | −6 ps, 475 ps | `benches/blocks/pfd_dz.spice` |
| pfd_dz | fll_act at zero error, at ±40 ps, at ±100 ps in acquire | clear, clear, set | `benches/blocks/pfd_dz.spice` |
| fll_cp | up and dn current at 0.9 V, normal gear and gear | 10.06 and 9.97 µA, 160.2 and 157.4 µA | `benches/blocks/fll_cp.spice` |
| loop_filter | zero at normal gear and in gear, pole | 247 kHz, 950 kHz, 11.7 MHz | `benches/blocks/loop_filter.spice` |
| bias_gen | ib_vco, ib_buf, ib_pump, ib_cp, vvar, supply current | 20.0, 20.0, 5.0, 10.0 µA, 0.297 V, 80 µA | `benches/blocks/bias_gen.spice` |

The measured loop parameters differ from the plan's example values. Kvco at the lock point is −116 to −130 MHz/V against 90 MHz/V, and the held-sample slope is 14.7 mV/ps against 16 mV/ps, so the loop gain is about 1.3 times nominal. The bandwidth rows are judged by the model, which comes next and takes these figures from the block benches.

Known gaps of this first cut are listed in `doc/failures.md` (open items) and in `signoff/pending`. The ones that bear on the loop are the oscillator's squegging at ss, 1.71 V and −40 °C, the track dead zone of 355 ps at ff (below 400 ps), the gear's output resistance of gm_pump, and the common-mode dependence of the pump's gm.

## Using it

`signoff` is a tool the project needs. It is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff run signoff/pll.toml` is signed off. `SIGNOFF OPEN` means that every failed row is in `signoff/pending`, which CI prints.

On a fresh machine with the kit under `$PDK_ROOT`, ngspice and signoff:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages and runs the closed transistor loop at tt (`CORNER=ss` for another corner) |
| `make test` | installs the Python packages, runs the unit tests of the measurement code, then `signoff run signoff/pll.toml` |
| `make blocks` | runs every block bench at tt |
| `make plot` | draws `doc/lock_tt.png` from the last loop run at tt |

CI runs `.ci/run`, which installs what it uses and runs `make test`.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a leaf block, and `sspll.spice`, which wires them |
| `benches/blocks/` | plain ngspice block benches at tt |
| `benches/characterise.py` | the closed-loop bench (`--loop`), run by signoff |
| `benches/loopmeas.py` | the loop measurements, with tests in `tests/` |
| `benches/behavioural/` | stand-ins used to close the loop before the transistors, never in the signed-off deck |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failures and plots |
