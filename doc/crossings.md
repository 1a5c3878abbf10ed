# Crossings

Signoff runs every bench at tt, at ss (1.71 V, 110 °C, res and cap high) and at ff (1.89 V, −40 °C, res and cap low). Those three leave out the combinations where one condition pulls against another, so before the corners count as closed we run each block's shortest bench once at four crossings of the specification's ranges. The runs are made outside CI by `benches/crossings.py`, and all of them are schematic.

| Crossing | Transistors | res | cap | Supply | Temperature |
| --- | --- | --- | --- | --- | --- |
| tt (reference) | tt | typical | typical | 1.8 V | 27 °C |
| ss_cold | ss | high | high | 1.71 V | −40 °C |
| ff_hot | ff | low | low | 1.71 V | 110 °C |
| ss_rescap_low | ss | low | low | 1.8 V | 27 °C |
| ff_rescap_high | ff | high | high | 1.8 V | 27 °C |

We keep the passive corner that signoff pairs with each transistor corner at ss_cold and ff_hot, so only temperature (and at ff_hot also the supply) differs from signoff's own corner. The two passive crossings run at 1.8 V and 27 °C. The tt column is run through the same rewriting in the same run, so every crossing is compared with a reference made the same way.

## How a bench is moved to a crossing

The script takes each deck in `benches/blocks/` and changes it as follows:

- The `.lib` line of the combined kit library is replaced by the library's parts, as signoff writes them: `continuous/parameters_fet_PROC`, `parameters_res_X`, `parameters_cap_Y`, the `models_*` files, `corners/PROC.spice`, `corners/PROC/specialized_cells.spice` and `rescap/res_X__cap_Y.spice` with its `__lin` file. A deck with no such line, or with a second `.lib`, fails.
- Every `.temp` line is replaced by the crossing's temperature.
- Every 1.8 V level (supplies, enables, clock edges, logic levels in `.control`, a `.param supply` or `.param vdd`) becomes the crossing's supply, and the top of the control window (1.45 V) moves to 0.35 V under the supply.
- Relative `.include` paths become absolute, so the copy runs in its own folder under `build/crossings/`.

Two benches hold a condition that these rules can't see. `gm_pump_rout` sweeps temperature itself (27 and 110 °C), so its sweep is set to the crossing's temperature. `pfd_dz` divides pulse areas by 1.8 V to get widths, and that divisor follows the supply. Each of these overrides must still match its bench, otherwise the run fails.

signoff's tune bench runs as a command, as signoff runs it, and so does the whole of bench model, which runs only when it is named (`make model-crossings`). The script writes the crossing's header (the same library parts, the temperature and `.param vdd`) and the bench's cells from `circuits/`, and passes them and the crossing's supply and temperature in the `SIGNOFF_*` variables.

A run fails when ngspice or the command exits non-zero or reports a failed simulation, when a listed figure is missing or is not a number, or when a check misses. The script prints a table, keeps `figures.json` and `table.txt` in its run folder, and records a short hash of every circuit file that each deck included. `--merge` tabulates earlier runs, a later run replacing the same bench and crossing of an earlier one.

```
python3 benches/crossings.py --out build/crossings/NAME [--bench B ...] [--crossing C ...] [--jobs 2]
python3 benches/crossings.py --merge build/crossings/first build/crossings/second --out build/crossings/table
```

## Checks

Most blocks have no row of their own, so the checks are the functions that the rest of the loop relies on.

| Bench | Figure | Check | Reason |
| --- | --- | --- | --- |
| clk_buf | quarter_ratio | 3.98 to 4.02 | the two TSPC stages still divide by 4 |
| divider | div_ratio | 31.9 to 32.1 | divides by 32 at 3.2 and 3.6 GHz |
| divider | div32_edges_in_256_cycles | 8 | no missed or extra edge |
| ref_buf | gate_start_ps, gate_lead_ps | above 0 | the pump window opens after the sample and closes before the next one |
| detector | track_gain | 0.95 or more | the sampler's tracking loss stays out of the K_pd budget |
| detector | gm_sign, spur_dbc | 1, −40 dBc or less | sign of the detector, reference spur row |
| gm_pump_rout | rout_min_mohm, rout_min_gear_mohm | 20 Mohm, 1.25 Mohm | 16 nA/ps into 20 Mohm, and the same over 16 in the gear |
| pfd_dz | dead_zone_track_up_ps, dead_zone_track_dn_ps | 500 ps or less | the relock budget |
| vco_startup | swing_vpk, tank_dc_v | 0.4 V or more, 0.6 to 1.2 V | a regulated swing and a tank level clear of the rails |
| vco_tune | fmin_ghz, fmax_ghz, overlap_pct | 3.12 GHz or less, 3.28 GHz or more, 20% or more | the tuning rows |
| tune | fmin_ghz, fmax_ghz, overlap_pct | 3.12 GHz or less, 3.28 GHz or more, 20% or more | the tuning rows, from bench model's tuning runs |
| model | the tuning rows, bw_min_mhz, bw_max_mhz, peaking_db, settle_reset_us, settle_step_us, step_searches, dead_zone_margin_ps, dead_zone_max_ps | the specification's limits and the model's own rows | bench model whole, run only by `make model-crossings` |

The other figures in the table are printed for comparison with tt.

## Results

| block              | bench        | figure                         | tt                | ss_cold           | ff_hot            | ss_rescap_low     | ff_rescap_high   | run      |
| ---                | ---          | ---                            | ---               | ---               | ---               | ---               | ---              | ---      |
| clk_buf            | clk_buf      | duty_pct                       | 52.74             | 50.58             | 51.14             | 51.37             | 53.65            | first    |
| clk_buf            | clk_buf      | rise_ps                        | 40.94             | 49.59             | 45.08             | 45.17             | 37.6             | first    |
| clk_buf            | clk_buf      | delay_ps                       | 206               | 251               | 199.7             | 238.9             | 176.3            | first    |
| clk_buf            | clk_buf      | i_buf_ma                       | 3.303             | 3.023             | 3.352             | 3.237             | 3.37             | first    |
| clk_buf            | clk_buf      | quarter_ratio                  | 4                 | 4                 | 4                 | 4                 | 4                | first    |
| div_tspc, div8     | divider      | div_ratio                      | 32 / 32           | 32 / 32           | 32 / 32           | 32 / 32           | 32 / 32          | first    |
| div_tspc, div8     | divider      | div32_edges_in_256_cycles      | 8 / 8             | 8 / 8             | 8 / 8             | 8 / 8             | 8 / 8            | first    |
| div_tspc, div8     | divider      | i_div8_ma                      | 0.03425 / 0.03852 | 0.03198 / 0.03596 | 0.03414 / 0.03838 | 0.03437 / 0.03865 | 0.0342 / 0.03845 | first    |
| ref_buf            | ref_buf      | samp_width_ps                  | 248.1             | 399.5             | 189.3             | 286.2             | 224.9            | sampler  |
| ref_buf            | ref_buf      | sample_delay_ps                | 588.3             | 873.9             | 493               | 670.3             | 534.5            | sampler  |
| ref_buf            | ref_buf      | gate_start_ps                  | 150.5             | 262.4             | 105.6             | 163.3             | 148.2            | sampler  |
| ref_buf            | ref_buf      | gate_lead_ps                   | 222.8             | 335.7             | 186.4             | 250               | 205.8            | sampler  |
| ref_buf            | ref_buf      | failures                       | 0                 | 0                 | 0                 | 0                 | 0                | sampler  |
| sampler, gm_pump   | detector     | track_gain                     | 0.9649            | 0.9672            | 0.9539            | 0.9646            | 0.965            | fifth    |
| sampler, gm_pump   | detector     | track_delay_ps                 | 14.54             | 13.96             | 16.73             | 14.7              | 14.45            | fifth    |
| sampler, gm_pump   | detector     | held_slope_mv_per_ps           | 16.79             | 16.19             | 15.54             | 16.66             | 16.18            | fifth    |
| sampler, gm_pump   | detector     | gm_eff_us                      | 1.07              | 0.9126            | 1.164             | 1.258             | 0.9471           | fifth    |
| sampler, gm_pump   | detector     | gm_eff_gear_us                 | 13.12             | 8.681             | 14.79             | 14.82             | 12.26            | fifth    |
| sampler, gm_pump   | detector     | tank_c_step_ff                 | 12.79             | 14.25             | 11.29             | 11.88             | 13.83            | fifth    |
| sampler, gm_pump   | detector     | spur_dbc                       | -47.82            | -42.75            | -51.22            | -47.24            | -47.97           | fifth    |
| sampler, gm_pump   | detector     | gm_sign                        | 1                 | 1                 | 1                 | 1                 | 1                | fifth    |
| sampler, gm_pump   | detector     | failures                       | 0                 | 0                 | 0                 | 0                 | 0                | fifth    |
| gm_pump            | gm_pump_rout | rout_min_mohm                  | 57.09             | 77.81             | 30.69             | 62.88             | 55.18            | fifth    |
| gm_pump            | gm_pump_rout | rout_min_gear_mohm             | 5.453             | 8.915             | 2.833             | 5.871             | 5.005            | fifth    |
| gm_pump            | gm_pump_rout | offset_max_na                  | 1.563             | 1.461             | 2.093             | 1.418             | 1.717            | fifth    |
| gm_pump            | gm_pump_rout | failures                       | 0                 | 0                 | 0                 | 0                 | 0                | fifth    |
| loop_filter        | loop_filter  | fzero_khz_normal_v090          | 247.5             | 191.8             | 330.1             | 329.2             | 191.8            | first    |
| loop_filter        | loop_filter  | fpole_mhz_normal_v090          | 11.73             | 9.079             | 15.65             | 15.54             | 9.114            | first    |
| loop_filter        | loop_filter  | ctotal_pf_normal_v090          | 23.49             | 26.37             | 20.76             | 20.77             | 26.36            | first    |
| loop_filter        | loop_filter  | zero_ratio_v090                | 3.838             | 2.628             | 3.88              | 3.719             | 3.906            | first    |
| loop_filter        | loop_filter  | preset_settle_1mv_ns_from_v145 | 1227              | 2965              | 821.5             | 1238              | 1312             | first    |
| fll_cp             | fll_cp       | i_up_prop_ua_normal_v090       | 10.06             | 9.87              | 10.11             | 10.01             | 10.12            | third    |
| fll_cp             | fll_cp       | i_up_prop_ua_gear_v090         | 645               | 692.3             | 596.3             | 663.1             | 627              | third    |
| fll_cp             | fll_cp       | mismatch_prop_pct_normal_v145  | -6.059            | -8.658            | -4.913            | -5.515            | -6.655           | third    |
| fll_cp             | fll_cp       | mismatch_prop_pct_gear_v090    | -1.064            | -14.99            | 8.396             | -3.479            | 1.455            | third    |
| fll_cp             | fll_cp       | mismatch_prop_pct_gear_v145    | -6.239            | -17.98            | 2.248             | -8.354            | -4.185           | third    |
| pfd_dz             | pfd_dz       | dead_zone_acquire_up_ps        | -9.357            | -13.11            | -7.82             | -11.58            | -7.648           | second_a |
| pfd_dz             | pfd_dz       | dead_zone_acquire_dn_ps        | -9.006            | -13.06            | -8.061            | -10.99            | -7.471           | second_a |
| pfd_dz             | pfd_dz       | dead_zone_track_up_ps          | 477.8             | 800               | 244.5             | 305.6             | 667.6            | second_a |
| pfd_dz             | pfd_dz       | dead_zone_track_dn_ps          | 475.8             | 798.9             | 242.5             | 303.1             | 666.4            | second_a |
| bias_gen           | bias_gen     | ib_vco_ua                      | 19.98             | 18.21             | 22.06             | 24.43             | 16.73            | second_b |
| bias_gen           | bias_gen     | ib_pump_ua                     | 5.025             | 4.989             | 5.206             | 6.159             | 4.19             | second_b |
| bias_gen           | bias_gen     | supply_ua                      | 111.8             | 95.95             | 124.1             | 133.8             | 95.53            | second_b |
| bias_gen           | bias_gen     | vvar0_v                        | 0.04613           | 0.009372          | 0.06566           | 0.03443           | 0.05943          | second_b |
| bias_gen           | bias_gen     | vvar3_v                        | 0.6557            | 0.5507            | 0.64              | 0.6287            | 0.6806           | second_b |
| bias_gen           | bias_gen     | startup_ns                     | 29.22             | 36.88             | 25.58             | 30.36             | 28.64            | second_b |
| vco_bank           | varactor_cv  | span_window_ff                 | 102.9             | 109.1             | 92.17             | 99.87             | 105.4            | first    |
| vco_bank           | varactor_cv  | slope_low_ff_per_v             | 110.1             | 140.8             | 89.32             | 109.2             | 110.5            | first    |
| vco_bank           | varactor_cv  | slope_mid_ff_per_v             | 72.54             | 76.94             | 79.22             | 70.99             | 73.88            | first    |
| vco_bank           | varactor_cv  | slope_high_ff_per_v            | 102.5             | 83.05             | 93.19             | 96.72             | 107.7            | first    |
| vco_core           | vco_startup  | swing_vpk                      | 0.7702            | 0.698             | 0.8022            | 0.7839            | 0.776            | fourth   |
| vco_core           | vco_startup  | tank_dc_v                      | 1.028             | 0.8103            | 1.064             | 0.9888            | 1.069            | fourth   |
| vco_core           | vco_startup  | core_ma                        | 1.709             | 1.614             | 1.95              | 1.578             | 1.921            | fourth   |
| vco_core           | vco_startup  | startup_ns                     | -                 | 404.5             | 89.53             | 87.85             | 159.7            | x7       |
| vco_core           | vco_startup  | swing_vpk (cycle by cycle)     | -                 | 0.7687            | 0.7923            | 0.7695            | 0.7721           | x7       |
| vco_core           | vco_startup  | tank_dc_v                      | -                 | 0.7227            | 1.008             | 0.9212            | 1.012            | x7       |
| vco_core           | vco_startup  | band_settle_up_ns              | -                 | over 70           | 97.68             | 71.21             | 99.69            | x7       |
| vco_core           | vco_startup  | band_settle_down_ns            | -                 | stops             | 99.78             | 99.54             | 99.61            | x7       |
| vco_core, vco_bank | vco_tune     | fmin_ghz                       | -                 | 6                 | 3.073             | 3.068             | 2.769            | sixth    |
| vco_core, vco_bank | vco_tune     | fmax_ghz                       | -                 | 49                | 3.598             | 3.593             | 3.281            | sixth    |
| vco_core, vco_bank | vco_tune     | overlap_pct                    | -                 | -16.67            | 25.61             | 36.65             | 1.318            | sixth    |
| vco_core, vco_bank | vco_tune     | best_band                      | -                 | -1                | 5                 | 5                 | 1                | sixth    |
| vco_core, vco_bank | vco_tune     | best_vtune                     | -                 | 0                 | 1.105             | 1.153             | 0.3897           | sixth    |
| vco_core, vco_bank | tune         | fmin_ghz                       | 2.921             | fails             | 3.085             | 3.077             | 2.779            | eighth   |
| vco_core, vco_bank | tune         | fmax_ghz                       | 3.477             | fails             | 3.645             | 3.633             | 3.331            | eighth   |
| vco_core, vco_bank | tune         | overlap_pct                    | 44.4              | fails             | 47.8              | 54.1              | 33.6             | eighth   |
| vco_core, vco_bank | tune         | lock_band                      | 3                 | fails             | 6                 | 6                 | 1                | eighth   |
| vco_core, vco_bank | tune         | lock_vtune_v                   | 0.8096            | fails             | 0.7245            | 0.7239            | 0.7837           | eighth   |
| vco_core, vco_bank | tune         | kvco_lock_mhz_per_v            | -112.1            | fails             | -110.2            | -109.3            | -113.5           | eighth   |

Every value above is schematic and comes from `benches/crossings.py`, and the run column names its run folder under `build/crossings/`. `first` ran the ten benches other than the oscillator's two, `sampler` ran ref_buf and the detector with the mended sampler, and `vco_startup`, `vco_tune`, `second_a`, `second_b` and `third` ran later on the other parts' files of their time. `fourth` ran vco_startup, the detector and gm_pump_rout again on the vco_core and gm_pump that land (the faster tank-level feed and preset start, and the degeneration in two halves). `fifth` ran the detector and gm_pump_rout again on the gm_pump whose degeneration was lengthened to 326 µm, with the detector's tank stand-in driven through 20 Ω. `sixth` ran vco_tune again on the oscillator that lands. `seventh` ran signoff's own tune bench (`benches/tune.py`, with the real clk_buf, sampler and bias_gen on the tank, start-up runs at 25 steps a VCO cycle and a staircase from the top) at the four crossings, as a command that `benches/crossings.py` gives the crossing's header and the cells, as signoff does. `eighth` ran bench model's tuning runs (`characterise.py model --tuning-only`, on the oscillator of review X7 and the settling schedule by codes moved) at the four crossings and at tt. A later run replaces an earlier one in the table. Every run after `first` keeps in its `figures.json` a hash of every circuit file that a deck included. We did not run `vco_tune` at tt, because its eight transients take about 25 minutes a crossing on this machine, and signoff's own tune bench covers tt.

The divider prints each figure at 3.2 GHz and at 3.6 GHz, in that order. The fll_cp and loop_filter figures named `_v145` are taken at the top of the control window, which is 1.36 V at 1.71 V.

## Detector and helper loop after the dummy switches and the ratio-set dead zone

The results table above predates the sampler's dummy switches, pfd_dz's ratio-set ramp and fll_cp's followed dump paths. These runs were made on the branches that built them, with the circuits that landed (schematic, `benches/crossings.py` unless named). The pfd_dz, fll_cp and loop_filter rows of the table above are superseded by them.

Held common mode of the sampler and the pump's headroom. The detector deck holds the tank at 0.96 V at every crossing (run `dummies`); bench sampler holds it at 0.9 V at each signoff corner (clean-clone CI run at commit 352561d), and the ten-cycle transistor run of bench loop at ss sees the tank's own level.

| Figure | tt | ss_cold | ff_hot | ss_rescap_low | ff_rescap_high |
| --- | --- | --- | --- | --- | --- |
| held common mode, least to most (tank at 0.96 V) | 934 to 1014 mV | 910 to 1012 mV | 943 to 1024 mV | 929 to 1016 mV | 935 to 1016 mV |
| pump's lowest input source | 117 mV | 57 mV | 202 mV | 110 mV | 135 mV |
| track_gain | 0.954 | 0.956 | 0.940 | 0.952 | 0.956 |
| held_slope_mv_per_ps | 14.66 | 15.60 | 13.92 | 14.52 | 14.34 |
| spur_dbc of the detector deck | −47.3 | −42.3 | −50.8 | −46.7 | −47.6 |
| samp_width_ps | 248 | 401 | 189 | 287 | 225 |

- Bench sampler reads the hold nodes 61 mV above the tank at tt, 39 mV at ss and 83 mV at ff. In the ten-cycle transistor run at ss the held common mode sits at 0.905 V with the tank at 0.931 V, and the pump's low-side source at 177 to 180 mV, so the tail stays saturated there (commit 1934e42).
- At ss_cold with the held inputs at that crossing's own tank level (0.72 to 0.81 V) the pump's lowest input source falls to 12 to 20 mV, and the low-side tail leaves saturation (hand run of the detector deck). This stays listed (gm_pump_settling).
- The tracking gain misses 0.95 at ff_hot (0.940), because the dummies add capacitance to the hold nodes (listed as detector_track_gain_hot).
- The gear raises the pump's fitted gain 15.9 times at tt and 11.0 times at ss_cold. Bench model now takes the gear from its own large-signal table.
- The track dead zone on fll_cp's charge (bench deadzone) reads 336.8 to 449.2 ps at tt, ss and ff at both temperature and supply ends, which takes in ss_cold and ff_hot, and 376.0 to 392.9 ps at ss_rescap_low and 403.5 to 408.9 ps at ff_rescap_high. The pfd_dz block deck reads 350.9/347.9 ps at ss_cold, 419.1/416.8 ps at ff_hot, 362.6/359.7 ps at ss_rescap_low and 401.9/399.7 ps at ff_rescap_high (run `pfd_dz`, commit 82a71b6).
- The loop filter's gear moves the zero up 3.84 to 3.94 times at 0.9 V and 3.88 to 3.98 times at both window ends at every crossing, and fll_cp's gear up and dn currents match within −1.1 to +0.4% at 0.9 V and within 3.3 to 6.7% at the window top (runs `lf_v1` and `final`, commit 860628c).

## Oscillator after the cold-start repair

The results table above predates the oscillator's repair for the slow-cold crossing: the class-B pair on nfet_01v8_lvt on a 1.2 mA tail, the tank lifted by 75 µA through its feed, the start tap at about 60% of the target and a 1.4 pF integrator, together with the varactor biases on a copy of the reference current and the widened bank. Its vco_startup and tune rows are superseded by the run `final` below (schematic, commit d661558, every run with signoff's simulator settings). Since commit 5605c7a `benches/crossings.py` gives every ngspice run the settings that signoff starts it with, the kit's HSPICE-compatible mode among them, and the runs before it were made without them.

The start-up deck holds band 4 and then steps the code from 4 to 0 and from 0 to 7, read with `benches/vco_start.py --raw`. The band-return run (`characterise.py vco_start --band-return` at the crossing's own condition) starts in band 0, settles and steps the code to 7, 0, 4 and 0, 175 ns apart, and gives the time until the swing stays within 10% of its final value after each step. The Gm.Rp deck (`benches/blocks/vco_gm.spice`) holds the core at its operating point with the tank at rest, and with band 0's regulated class-C bias from a settled band-0 transient, against the tank of band 7 alone.

| Figure | tt | ss_cold | ff_hot | ss_rescap_low | ff_rescap_high |
| --- | --- | --- | --- | --- | --- |
| start-up to 90% of the swing | 54.8 ns | 116.5 ns | 43.6 ns | 40.5 ns | 98.0 ns |
| swing, tank level, core current (band 4) | 0.761 V, 1.099 V, 2.07 mA | 0.671 V, 0.917 V, 1.84 mA | 0.750 V, 1.111 V, 2.36 mA | 0.754 V, 1.063 V, 1.99 mA | 0.761 V, 1.134 V, 2.24 mA |
| step 4 to 0, 0 to 7 (settle by the 30 ns rows' measure) | 97.4 ns, 59.9 ns | 97.5 ns, 99.6 ns | 97.6 ns, 68.1 ns | 97.6 ns, 97.4 ns | 97.3 ns, 99.6 ns |
| return after 0 to 7, 7 to 0, 0 to 4, 4 to 0 | 21.0, 62.0, 17.0, 46.1 ns | 93.4, 74.4, 55.3, 60.5 ns | 15.6, 59.1, 29.8, 41.0 ns | 56.5, 23.6, 0, 0 ns | 62.6, 72.8, 36.7, 54.2 ns |
| Gm.Rp at the start-up operating point, band 7 (at least 2) | 2.67 | 1.97 | 2.68 | 2.89 | 2.51 |
| Gm.Rp at band 0's regulated bias, band 7 (at least 1.5) | 1.84 | 1.74 | 1.79 | 2.23 | 1.57 |
| band 7's tank resistance, core capacitance across p and n | 321 Ω, 128 fF | 291 Ω, 130 fF | 345 Ω, 126 fF | 355 Ω, 128 fF | 293 Ω, 128 fF |

Bench model's tuning runs (`characterise.py model --tuning-only`, with the pushing runs) pass at every crossing, ss_cold included, where the 400 ns start-up run was too short for the old core's 380 ns start (run `eighth`).

| Figure | tt | ss_cold | ff_hot | ss_rescap_low | ff_rescap_high |
| --- | --- | --- | --- | --- | --- |
| bands cover | 2.919 to 3.520 GHz | 2.781 to 3.366 GHz | 3.071 to 3.668 GHz | 3.082 to 3.676 GHz | 2.772 to 3.367 GHz |
| least overlap | 41.2% | 30.5% | 44.7% | 50.5% | 31.5% |
| lock band, vtune, Kvco | 3, 0.942 V, −110.4 MHz/V | 1, 0.943 V, −116.6 MHz/V | 6, 0.620 V, −107.6 MHz/V | 6, 0.812 V, −106.5 MHz/V | 1, 0.968 V, −113.3 MHz/V |
| supply pushing at the lock point | 22.0 MHz/V | 61.3 MHz/V | −3.8 MHz/V | 8.5 MHz/V | 35.2 MHz/V |
| detector track_gain, held slope, gm_eff | 0.954, 14.66 mV/ps, 0.898 µS | 0.956, 15.61 mV/ps, 0.754 µS | 0.940, 13.93 mV/ps, 1.056 µS | 0.952, 14.50 mV/ps, 1.027 µS | 0.956, 14.36 mV/ps, 0.813 µS |
| detector deck's spur | −47.3 dBc | −42.3 dBc | −50.8 dBc | −46.7 dBc | −47.6 dBc |

The detector rows take gm_pump's 260 µm degeneration, and its output resistance in the same run stays at least 30.7 MΩ in the normal gear and 2.85 MΩ in the fast one (ff_hot), against 20 and 1.25 MΩ. 28 of the 30 runs are clean, and the two misses are the ones listed here. Its tracking gain at ff_hot stays under the deck's 0.95 (listed as detector_track_gain_hot). The pushing at ss_cold is nearly twice that at ss and has not been traced.

- The oscillator starts and comes back after every step at every crossing, within 94 ns against the 160 ns of the search's 16 settling cycles. Before the repair it started only after about 380 ns at ss_cold and stopped after the step from code 0 to 7 (run `vcocore_before`, commit 7e1ad03, without signoff's simulator settings). A return of 0 ns means the swing never left the 10% band.
- Gm.Rp at the start-up operating point misses 2 at ss_cold by 0.03 (listed as vco_gm_start_cold). In that operating point the amplitude loop holds the class-C gates at the rail, and the class-C NMOS and the class-B tail sit in triode.
- The 30 ns settling rows stay out of reach. A figure near 97 to 100 ns is still moving at the end of its 100 ns segment.

## Bench model at the crossings

`make model-crossings` runs the whole of bench model once at each of the four crossings: the tuning runs with the pushing runs, the block runs, the lock band's search point, settle and trims, and the model's cases. `benches/crossings.py` runs it as a command on the crossing's header and the bench's cells, as signoff does, one crossing at a time with at most two simulations at once. The crossing columns below are its run `model_918758d` (commit 918758d), and the tt, ss and ff columns come from the two-core clean-clone run of `.ci/run` at the same commit. The tuning rows are schematic, and the loop figures are the model with parameters from the same run's schematic block runs.

settle_step is the worst over the relock cases, which lock at the edges of every choosable band's choice region, at two points inside it and at the lock point whose step ends at the control window's end, with the band forced, and over the ±1% steps from the lock point that the search reaches after reset, each at eight divider offsets. The model restarts div32 on every entry into acquire at the offset that the divider's block run in the same bench gives, and the gear keeps 3R/8 of the filter with both pumps raised.

Two of the model's parameters are measured in the bench's own run:

- The sample delay comes from the detector's block run. It runs from the fall of gate, where the pump window closes and where the model's reference edge lies, to the fall of samp, less the phase at which the held sample crosses zero (taken within half a VCO period). The model took 250 ps at every corner before.
- The lock-point Kvco comes from bench loop's own routine in the lock band that the tuning table gives the search. The band's search point (vtune at vdd/2 and 0.2 V below) starts from the bench's own start-up run, and the band then settles for 200 ns and is trimmed on the clock deck to within 0.5 MHz of 3.2 GHz. Where the trims land less than 20 mV apart, the routine takes the search point's slope, as bench loop does, and that happened in every run here. The model's table is scaled about each band's frequency at the lock point's vtune by the trims' Kvco over the staircase's own slope there (kvco_trim_scale), so the lock band keeps 3.2 GHz at the same vtune.

| Figure | tt | ss | ff | ss_cold | ff_hot | ss_rescap_low | ff_rescap_high |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bands cover | 2.918 to 3.519 GHz | 2.768 to 3.321 GHz | 3.088 to 3.732 GHz | 2.781 to 3.366 GHz | 3.071 to 3.667 GHz | 3.082 to 3.676 GHz | 2.772 to 3.367 GHz |
| least overlap | 41.2% | 27.1% | 53.0% | 30.5% | 44.7% | 50.5% | 31.5% |
| lock band, vtune | 3, 0.942 V | 1, 0.662 V | 6, 0.975 V | 1, 0.943 V | 6, 0.620 V | 6, 0.812 V | 1, 0.969 V |
| Kvco of the staircase at the lock point | −110.4 MHz/V | −113.2 MHz/V | −105.6 MHz/V | −116.6 MHz/V | −107.6 MHz/V | −106.5 MHz/V | −113.3 MHz/V |
| Kvco of the trims (trims, span) | −113.5 MHz/V (2, 7.7 mV) | −114.8 MHz/V (1, 0.0 mV) | −106.2 MHz/V (2, 12.2 mV) | −126.8 MHz/V (2, 10.2 mV) | −105.6 MHz/V (1, 0.0 mV) | −104.8 MHz/V (2, 5.9 mV) | −120.2 MHz/V (2, 6.1 mV) |
| kvco_trim_scale | 1.029 | 1.014 | 1.006 | 1.087 | 0.981 | 0.984 | 1.061 |
| sample delay | 448 ps | 680 ps | 312 ps | 718 ps | 351 ps | 513 ps | 407 ps |
| bandwidth, every band at every lock point (2.25 to 3.75 MHz) | 2.97 to 3.50 MHz | 2.43 to 2.90 MHz | 3.02 to 3.71 MHz | 3.28 to 3.77 MHz | 2.33 to 2.80 MHz | 2.48 to 2.97 MHz | 3.15 to 3.71 MHz |
| peaking, worst (1.5 dB) | 0.93 dB | 0.87 dB | 1.14 dB | 0.74 dB | 1.34 dB | 1.28 dB | 0.76 dB |
| settle_reset (25 µs) | 17.2 µs | 22.8 µs | 17.2 µs | 17.5 µs | 17.4 µs | 17.2 µs | 17.4 µs |
| settle_step (1 µs) | 0.864 µs | 0.925 µs | 0.854 µs | 0.945 µs | 0.924 µs | 0.834 µs | 1.085 µs |
| step searches (0), relock runs judged | 0, 80 | 0, 80 | 0, 80 | 0, 80 | 0, 136 | 0, 80 | 0, 80 |
| vtune past the control window | 226 mV | 199 mV | 326 mV | 183 mV | 287 mV | 306 mV | 203 mV |
| dead-zone margin (50 ps), widest dead zone (500 ps) | 143.2 ps, 392.5 ps | 76.7 ps, 346.8 ps | 219.2 ps, 437.0 ps | 72.0 ps, 367.7 ps | 170.8 ps, 417.1 ps | 156.3 ps, 378.6 ps | 140.7 ps, 400.2 ps |
| supply pushing at the lock point | 22.0 MHz/V | 32.6 MHz/V | 13.7 MHz/V | 62.8 MHz/V | −3.8 MHz/V | 8.5 MHz/V | 35.0 MHz/V |
| CPU of search point, settle and trims | 165 s | 88 s | 153 s | 151 s | 92 s | 140 s | 151 s |
| CPU of the bench | 13.8 min | 12.1 min | 14.3 min | 13.9 min | 14.5 min | 12.7 min | 13.6 min |

Two rows miss at the crossings, and both are listed:

- The bandwidth at ss_cold reads 3.77 MHz against 3.75 MHz (model_bandwidth_ss_cold). The trims' Kvco there is 8.7% above the staircase's, which raises every lock point's bandwidth by about 10%. The lowest bandwidth over the seven columns is 2.33 MHz at ff_hot, so the loop gain has no room to be lowered by that much.
- settle_step at ff_rescap_high reads 1.085 µs against 1 µs (settle_step_ff_rescap_high). Its worst case is the +1% step from the lock point that the search reaches in band 1 after reset, at no divider offset, rather than one of the relock cases. It has not been traced.

Other notes on these runs:

- The worst settle_step case is a −1% step at every other column, ending near the window's top end, where the tuning flattens. vtune goes 183 to 326 mV past the window, and no judged run reaches a rail.
- The sample delay follows the sample pulse, which is 400 ps wide at ss_cold and 189 ps at ff_hot. It runs from 312 to 718 ps, against the 250 ps that the model took before.
- The trims' Kvco, which is the search point's secant in every run here, lies between 1.9% below and 8.7% above the staircase's slope at the lock point. The two trims 10 mV apart at ss_cold give about 109 MHz/V, but so close together they resolve the slope only to about 10% (listed as kvco_trim_span).
- The low end of the bandwidth is the case that a perturbed parameter set made from ss's (Kvco 15% and gm 20% lower) had put at 1.40 MHz. At the measured crossings the lowest is 2.33 MHz at ff_hot, 0.08 MHz above the limit.
- The first run of this bench at the crossings (run `model_cc84c89`, commit cc84c89) had neither the relock cases, the realignment nor the retuned gear. It read 3.79 MHz at ss_cold and settle_step 0.75 to 0.85 µs from the searched lock point alone. An earlier version of the Kvco scaling, against the table's straight segment at the lock point, read 3.81 MHz at ff and 3.85 MHz at ss_cold (run `model_9289594`), because it carried the segment's own error at one vtune to every band.
- The whole bench took 12.1 to 14.5 CPU-minutes a run, against the plan's 10 (listed as model_cpu).

## Blocks that stop working or miss a check

clk_buf, div_tspc, div8 and ref_buf work at every crossing and needed no change. The sample pulse of ref_buf is 189 ps wide at ff_hot and 400 ps at ss_cold against 248 ps at tt, and its pump window still opens after the sample and closes before the next one at every crossing.

### Mended

- **sampler.** With the first-cut nfet_01v8_lvt switches (w=3, l=0.15) the detector's held slope at the lock point fell to 10.0 mV/ps at ss_cold against 14.7 mV/ps at tt (run `first`). The switch conducts at the 0.9 V tank crossing with only 1.71 V on its gate, and at ss and −40 °C that is at threshold. A sampler-only AC deck at each crossing gave a tracking gain of 0.22 there, 0.82 at ss_rescap_low and 0.89 at tt, and even w=10 with a 5 fF hold capacitor gave only 0.80 at ss_cold. We replaced the switches with nfet_03v3_nvt (w=4, l=0.5) and kept the 10.6 fF hold capacitors. The tracking gain is now 0.953 to 0.967 at every crossing and the held slope 15.5 to 16.7 mV/ps (run `sampler`). The held slope at tt rises from 14.7 to 16.7 mV/ps, so K_pd at tt rises by about 13%. The loop and model benches measure K_pd at their own corner and take this in.
- **detector bench.** At ss_rescap_low the lock point moved past the end of the phase sweep, and the bench reported no lock point. It now also checks the pair of points that straddles the end of the period. The bench also prints the tracking gain and delay from its AC run.
- **ref_buf and detector benches.** Their sources and edge thresholds follow a `.param supply`, so the thresholds sit at 10, 50 and 90% of the supply at 1.71 V.

- **pfd_dz dead zone.** The first cut's ramp gave at least 800 ps at ss_cold and 667 ps at ff_rescap_high (run `second_a`). The ratio-set ramp of the section above mends it.
- **loop_filter gear and fll_cp gear mismatch.** The gear switch's PMOS was off at mid-supply at ss_cold (2.63 times in place of 4), and the gear's up and dn currents differed by 15 to 18% there (runs `first` and `third`). The lvt gear switch and the gear mirror's single-finger steps of the section above mend both.

### Listed

- **vco_startup band changes.** The start-up deck now steps the bank from code 4 to 0 and then to 7, 100 ns apart, after its steady window, and the rows marked `x7` are read from its raw files by `benches/vco_start.py --raw`. They come from the run folders `x7_ss_cold`, `x7_ff_hot`, `x7_ss_rescap_low` and `x7_ff_rescap_high` under `build/crossings/`, all schematic, with the vco_core of review X7 (the 2.6 ns common-mode feed and the faster error pair). ss_cold and ff_hot ran the deck with its first change at 500 ns, the other two at 700 ns. No crossing settles within 30 ns, and a figure near 100 ns means the swing or the frequency was still moving at the end of its 100 ns segment. At ss_cold that oscillator started only at about 380 ns, inside the steady window, and after the step to band 7 its swing fell from 0.63 V to nothing and did not come back within the deck's 100 ns. The repaired core of the section above mends both.

- **tune at ss_cold.** Bench model's tuning runs failed there, because the start-up run of 400 ns was not steady over its last 40 ns: the oscillator started only at about 380 ns at ss_cold (see the x7 rows), so its tail wandered 38 MHz (run `eighth`). The repaired core passes there (run `final`, section above). At ss_rescap_low, ff_hot and ff_rescap_high every window is steady and the three tuning rows are met. The earlier tune bench (run `seventh`) had also failed its steadiness check at ss_rescap_low, on the oscillator before review X7.
- **vco_tune.** The block deck enables the core from time zero, which holds the amplitude loop's integrator at the rail, and the oscillator that lands no longer starts from there at ss_cold within the deck's 560 ns, so every measure fails there (run `sixth`). Its other figures come from a deck without steadiness checks and with estimated loads, and they read the overlap at ff_rescap_high as 1.3% where the tune bench finds 37.0%. The tuning at the crossings is taken from the tune bench.
- **detector, gm_pump gear.** Fitted over the held samples within ±0.45 V, the pump's gain rises 8.9 times in the gear at ss_cold, 11.0 times at tt and 10.7 times at ff_hot (run `sampler`), where the gear needs 16. The pump's current saturates within that range, so the small-signal ratio near zero is higher, but the bench's 19.5 ps grid puts only two samples there. The gm_eff figures, taken from those two samples, carry that grid error.
- **detector, ff_hot.** The held waveform peaks at 625 mV at ff_hot against 750 mV at tt (578 mV at ff_hot with the first-cut switch, run `first`), so part of the compression there comes from the hold node and pump side, not from the switch. The held slope at the lock point is 7% under tt's.
- **detector, spur at ss_cold.** The spur estimate is −42.7 dBc at ss_cold, because the sample pulse is 397 ps wide there. The limit is −40 dBc, so the margin is small.
- **varactor_cv.** The bench drives the four section biases with bias_gen's tt outputs, so its crossing values show the bank at tt's biases, not at the biases that bias_gen gives at that crossing (9 mV to 551 mV at ss_cold against 46 mV to 656 mV at tt).

gm_pump's output resistance in the gear was 0.86 Mohm at ff_hot in run `first`. The pump's later revision gives 2.83 Mohm there (run `second_b`), so that case now passes. vco_startup and bias_gen work at every crossing, and vco_startup holds 0.70 to 0.80 V of swing with the vco_core that lands (run `fourth`). The start-up bench takes its swing from the extremes over 400 to 500 ns, so it shows neither the start-up time nor any ripple of the amplitude loop.

## Divider chain with the realign reset

div_tspc and div8 now take realign, which holds the chain at 3 of its 32 counts for one reference cycle. The divider block deck divides by 32 at 3.2 and 3.6 GHz with realign held low, and then releases realign 0.3 ns after a reference edge at four phases of the tank, a quarter of a VCO period apart. It prints the first div32 edge after the release minus the next reference edge (run `realign_final`, commit b24e094).

| Figure | tt | ss_cold | ff_hot | ss_rescap_low | ff_rescap_high |
| --- | --- | --- | --- | --- | --- |
| div_ratio at 3.2 and 3.6 GHz | 32.0, 32.0 | 32.0, 32.0 | 32.0, 32.0 | 32.0, 32.0 | 32.0, 32.0 |
| first div32 edge after the release, mean of four phases, ps | −6.5 | 293.1 | −60.2 | 226.4 | −112.2 |
| spread over the four phases, ps | 234.4 | 234.4 | 234.4 | 234.4 | 234.4 |

At the signoff corners the same deck gives 299 ps at ss (1.71 V, 110 °C) and −155 ps at ff (1.89 V, −40 °C). No div32 edge rises while realign is held. Every mean lies within a VCO period (312.5 ps) of the reference edge, and ss_cold and ss come closest to that bound, with single phases up to 410 ps late at ss_cold. Four phases give the mean only within about ±39 ps, because each phase's edge moves by a whole VCO period when the release crosses the clock edge that the first stage counts. The wire loads of the release path alone moved the mean at ss from 221 to 299 ps and at ss_rescap_low from 148 to 226 ps in this way.

pfd_dz's block deck at tt reads 376.6 and 374.9 ps of track dead zone on the up and dn sides, against 379.3 and 376.7 ps before realign joined its reset path (run `realign_pfd` against the same deck at commit cbca0d9). Its realign run ends the UP pulse in flight 620 ps after the reference edge, 0.31 ns after realign rises, and neither raw output rises while realign is held.

## bias_gen with the tap string on a current

The varactor sections' taps now come from a copy of the reference current through the string, not from a divider across vdd. These runs use the bias_gen block deck with signoff's start-up file (`ngbehavior=hsa`), at signoff's corners and through `benches/crossings.py` at the crossings (run `varbias`, circuit of commit 063c200, schematic). The divider's figures come from the same deck on the divider at commit 7e1ad03. The table above still holds the divider's run `second_b`, without that start-up file.

| Figure | tt | ss | ff | ss_cold | ff_hot | ss_rescap_low | ff_rescap_high |
| --- | --- | --- | --- | --- | --- | --- | --- |
| vvar0, mV, string on a current | 44.0 | 55.6 | 35.1 | 17.2 | 68.4 | 41.0 | 48.0 |
| vvar0, mV, divider | 43.7 | 52.2 | 39.0 | 8.3 | 64.1 | 32.5 | 56.7 |
| vvar3, mV, string on a current | 651.5 | 633.9 | 667.2 | 611.5 | 651.6 | 659.7 | 645.6 |
| vvar3, mV, divider | 650.2 | 621.2 | 682.6 | 543.8 | 637.0 | 623.2 | 675.5 |
| vvar3 against vdd, mV/V, string on a current | 157 | 167 | 155 | 253 | 182 | 189 | 143 |
| vvar3 against vdd, mV/V, divider | 678 | 671 | 683 | 650 | 670 | 669 | 682 |
| vvar0 against vdd, mV/V, string on a current | 42 | 46 | 40 | 43 | 54 | 47 | 41 |
| vvar0 against vdd, mV/V, divider | 186 | 184 | 189 | 74 | 198 | 155 | 215 |
| Bias currents within 5% after enable, ns, string on a current | 41.9 | 41.9 | 34.1 | 42.2 | 46.7 | 36.2 | 42.3 |
| Bias currents within 5% after enable, ns, divider | 30.1 | 36.6 | 24.4 | 36.6 | 35.4 | 31.0 | 29.8 |
| Supply current, µA, string on a current | 120.1 | 99.4 | 147.1 | 103.8 | 134.2 | 144.5 | 102.0 |

vvar1 and vvar2 at tt are 246.8 and 450.5 mV against the divider's 246.1 and 449.5 mV. The taps now follow the Vgs of the reference nfet over temperature rather than vdd, so they sit higher than the divider's at ss_cold (by 9 to 68 mV) and 4 to 15 mV higher at ff_hot. At ss_cold the string's output device has 0.27 V across it against a saturation voltage of 0.10 V, and its output conductance is 1.6 times that at tt, which is most of the rise in sensitivity there. The tuning runs have not been run at the crossings on the new string. The supply sensitivity is the block deck's third copy, 50 mV above the first, with the same ramp and enable.

