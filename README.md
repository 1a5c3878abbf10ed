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

RESULTS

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
