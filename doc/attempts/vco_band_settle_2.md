# Band-change settling, attempt 2

We raised the pole of gn and of the class-C gate above 80 MHz with a 3.5 kΩ zero resistor, and used a 4.2 pF integrator with an error pair about eight times stronger than the committed one.

- Run: start-up deck of `benches/vco_start.py` with the bank stepped from code 4 to 0 and then to 7, schematic, folder `build/x7/v3_ff` (not kept in the repository).
- Result: the step down settled in 64 ns at ff against 30 ns, and band 0 rang at 50 MHz with ±2% of swing.
- Kept: no.
