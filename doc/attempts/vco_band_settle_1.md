# Band-change settling, attempt 1

We replaced vco_core's 44 ns common-mode feed by a 3.9 ns one (3.1 kΩ sense, 1.4 kΩ gate feed, a 20 µA lift) and made the amplitude loop faster with an error pair four times stronger, a 1 pF integrator and a 7 ns zero.

- Run: start-up deck of `benches/vco_start.py` with the bank stepped from code 4 to 0 and then to 7, schematic, folders `build/x7/v1_tt` and `build/x7/v1_ff` (not kept in the repository).
- Result: the swing settled in about 55 ns at tt against 30 ns, and band 0 at ff held a limit cycle of ±30% near 22 MHz.
- Kept: no. The 3.9 ns feed alone, with the committed amplitude loop, stopped the ring at ff but took 69 ns up and 100 ns down (`build/x7/v2_ff`).
