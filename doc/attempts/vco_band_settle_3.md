# Band-change settling, attempt 3

We kept the circuit of attempt 2 with half its error pair, first with the 3.9 ns common-mode feed and then with a 2.6 ns one.

- Runs: start-up deck of `benches/vco_start.py` with the bank stepped from code 4 to 0 and then to 7, schematic, folders `build/x7/v4_tt`, `v4_ff`, `v5_tt` and `v5_ss` (not kept in the repository).
- Result: 60 and 68 ns at ff, over 100 ns at tt, and the 4.2 pF integrator slowed the start at ss to about 235 ns.
- Kept: the 2.6 ns feed with 10 µA tails on the error pair, 30 kΩ of degeneration and a 7 kΩ zero resistor with the 2.1 pF integrator, about 2.3 times the committed integrator's rate. A band change takes 61 to 100 ns with it at tt, ss and ff (signoff sim of bench vco_start at each corner), so the rows vco_band_settle_up and vco_band_settle_down stay open.
- The frequency still creeps after the swing has settled, because vvar0 follows the swing through the varactor feeds and an opened bank switch's node drifts by about 40 mV. The swing moves the frequency by about 57 MHz/V, so 0.2 MHz needs the swing within about 0.5%.
