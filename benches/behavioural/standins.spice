* Behavioural oscillator and dividers for the settling run of the loop bench. Never part of the product.

* Each stand-in takes the port list of the block it replaces, and leaves the ports it does not
* name open. The settling deck defines standin_tuning (frequency offset from f0 in MHz against vtune, the
* chosen band's row of the tuning table) and these parameters, all measured at its corner:
*   standin_f0           frequency that the offset is taken from (Hz)
*   standin_swing        differential peak of the tank (V)
*   standin_level        common mode of the tank (V)
*   standin_start        phase at time zero (cycles)
*   standin_delay        divider delay from a tank zero crossing to the div32 edge (s)
*   standin_edge_cycle   tank cycle, of the 32, on which div32 rises
*   standin_vdd          logic high level (V)
*   standin_vtune_load   capacitance of the varactor gates on vtune (F)
* and drives standin_window, 1 through each sampling window and 0 between them.
.global vco_cycles standin_window

* OSCILLATOR
* The phase offset is integrated on its own node in cycles, so the waveform needs no resonator
* and the time step is free between sampling windows.
.subckt vco_bank p n vtune vss
Atuning %v(vtune) %v(offset_mhz) standin_tuning
Cvaractor vtune vss {standin_vtune_load}
Bphase vss vco_cycles I = 1e-3 * V(offset_mhz)
Cphase vco_cycles vss 1n
Rphase vco_cycles vss 1e12
.ends vco_bank

* The 20 ohm source resistors are the reactance of the tank capacitance at 3.2 GHz, which is
* what the sampler's hold capacitors charge from. Between sampling windows the sampler is open
* and nothing else takes the tank's waveform, so the swing is switched off there and the time
* step is free to grow. Against a swing that never stops, a 40-cycle run at tt moved the sampled
* phase by at most 0.03 ps and took 20% less time.
.subckt vco_core vdd vss en p n ib_vco
Rib ib_vco vss 30k
Bp p_drive vss V = standin_level + 0.5 * standin_swing * sin(6.283185307179586 * (standin_f0 * TIME + V(vco_cycles) + standin_start)) * V(standin_window) * (V(en) > 0.5 * standin_vdd ? 1 : 0)
Bn n_drive vss V = standin_level - 0.5 * standin_swing * sin(6.283185307179586 * (standin_f0 * TIME + V(vco_cycles) + standin_start)) * V(standin_window) * (V(en) > 0.5 * standin_vdd ? 1 : 0)
Rp p_drive p 20
Rn n_drive n 20
.ends vco_core

* the tank is inside the oscillator stand-in
.subckt coil p n vss
.ends coil

* DIVIDERS
* clk_buf stays on transistors and drives the first stage's clock input. It toggles only inside
* the sampling windows, where the stand-in's swing is on, so div32 takes its edge from the
* integrated phase and the delay of the whole clock path, clk_buf included, measured on the
* transistor deck at the same corner.
.subckt div_tspc vdd vss clk q
Cclk clk vss 5f $ clock input of the real stage, four gates of 0.84 to 1 um
Rq q vss 1meg
.ends div_tspc

* div32 rises when the delayed phase passes the chosen cycle of every 32. The tanh gives an
* edge of about 30 ps.
.subckt div8 vdd vss clk div32
Bdiv div_drive vss V = 0.5 * standin_vdd * (1 + tanh(100 * sin(6.283185307179586 / 32 * (standin_f0 * (TIME - standin_delay) + V(vco_cycles) + standin_start - standin_edge_cycle))))
Rdiv div_drive div32 100
.ends div8
