# Control logic

pll_ctrl is synthesisable SystemVerilog clocked by the 100 MHz reference (ref_clk). It starts the loop, picks the bank code with a binary search, watches the helper loop for activity to move between acquire and track, declares lock and loss of lock, and measures the oscillator in a frequency monitor. Software sees it through a small register block on an 8-bit bus.

The top, rtl/pll_ctrl.sv, only wires five blocks:

- div_counter counts ÷32 edges in the divider's own clock domain and carries the count to ref_clk as a Gray code through two flops.
- activity_sync samples the activity latch of pfd_dz (fll_act) and drives its clear (fll_clear).
- pll_sequencer holds the start-up sequence, the band search, acquire and track, lock and the retries.
- freq_monitor counts ÷32 edges over 2^k reference cycles.
- ctrl_regs holds the register block.

Every flop has an asynchronous active-low reset, and Yosys infers no latch. The ÷32 counter is reset by en and every other flop by rst_n.

## Ports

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
| addr | in | 4 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write enable, sampled on the rising edge of ref_clk |
| rdata | out | 8 | read data, registered |

The div32 domain has no clock while the oscillator is off, so its counter takes en as its reset. en falls with rst_n and is also cleared on the first reference edge of reset, so the counter is known even where rst_n starts low with no edge.

## Sequence

Every output except fll_clear is a flop, so the analog controls change once per transition and never glitch.

| State | en | preset | acquire | gear | pump_en | fll_en | Leaves when |
|---|---|---|---|---|---|---|---|
| reset | 0 | 1 | 1 | 1 | 0 | 0 | rst_n is released |
| wait | 1 | 1 | 1 | 1 | 0 | 0 | 100 cycles (1 µs) have passed |
| search | 1 | 1 | 1 | 1 | 0 | 0 | the third decision is made, or code 0 has been counted |
| choose | 1 | 1 | 1 | 1 | 0 | 0 | one cycle later |
| acquire | 1 | 0 | 1 | 1 | 0 | 1 | 8 consecutive quiet cycles |
| track | 1 | 0 | 0 | 1, then 0 | 1 | 1 | two consecutive active cycles |

A quiet cycle is one in which fll_act was not set. In track the gear is released after 100 consecutive quiet cycles. Lock is declared at the end of a 512-cycle window in track if the last 64 or more cycles were quiet and the window counted 511 to 513 divider edges. The window restarts on every entry to track, so lock comes about 5.2 µs after the hand-over.

Start-up takes 1 µs of wait, 15.84 µs of search (three decisions of 528 cycles, or 21.12 µs where code 0 is counted as well), the acquire time of the loop and the 5.12 µs lock window.

## Band search

The search is a successive approximation from code 4, MSB first. Each decision waits 16 cycles after the code changes and then counts divider edges over exactly 512 reference cycles. A count above 512 means the band is too fast, so the bit is kept and the next trial moves to a higher code (more bank capacitance). After three decisions the result r is the highest code that counted above 512, and 3.2 GHz lies between bands r and r + 1. The final band is whichever of the two counted closer to 512, with ties going to r.

Code 0 is never a trial code, so the three decisions leave it uncounted when r is 0. The sequencer then runs one more window at code 0, with the same 16 settling cycles and 512 counted cycles (5.28 µs), and preset stays asserted through it. The choice between codes 0 and 1 then follows the same rule as every other bracket. Each count is kept as its error (the count minus 512), saturated to −128 to 127, and can be read back.

We count code 0 rather than extrapolate it as 2·e(1) − e(2), because the extrapolation carries up to ±3 counts of quantisation and a −0.6 count bias from the curvature of the tuning, which could put band 0 up to 1.47% below its centre.

## Activity sampling

pfd_dz qualifies a UP pulse after the reference edge and a DN pulse before it. The qualified DN pulse ends at the rising reference edge, and the latch loses a set when its clear is still high as the pulse ends. A clear held across the rising edge therefore loses DN activity, and a clear held through the high phase loses UP activity.

We sample fll_act on both edges of ref_clk. The rising-edge sample catches the DN side and the falling-edge sample the UP side. The high phase is cleared only when the rising-edge sample was set, and the low phase only when the falling-edge sample was set. Each helper pulse is thus seen once, and steady activity on either side is seen in every cycle. The two samples are ORed into a flop on the next rising edge, which is the second synchroniser stage.

Note that the clear is driven from flops and a mux on a flop-derived phase, never from ref_clk itself, so it cannot race the samples. When a UP cycle is followed directly by a DN cycle, the DN pulse falls inside the low-phase clear and is lost. That needs the phase error to change sign beyond the threshold on both sides in one cycle, which the track dead zone rules out. In acquire it can hide single cycles but not a run of eight.

## Lock, loss and retries

- Two consecutive active cycles in track, or a lock window outside 511 to 513 while locked, return the sequencer to acquire with the gear on. If lock had been declared, it is dropped and the sticky loss bit is set.
- A relock timer runs in acquire and track while lock is not declared. If it reaches 2048 cycles, a new search starts.
- The search that follows reset or restart is the first. If a second search in a row brings no lock within 2048 cycles, cal_fail is set, no further search is made, and the loop keeps acquiring on the band of the last search. cal_fail is cleared by reset or restart only.
- Lock clears the search count, so a loss after lock can again bring two searches before cal_fail.

## Frequency monitor

The monitor counts divider edges over 2^k reference cycles, with k = 9 + CONTROL.window (9 to 12), and keeps the last result in 16 bits. The count is the divider's frequency in units of f_ref/2^k, so 512, 1024, 2048 or 4096 in lock.

Reading MONITOR_LOW copies the high byte of the same result into a holding register, which MONITOR_HIGH returns. A high-byte read that follows a low-byte read is coherent even if the result updates between them.

## Registers

rdata is registered. It returns the register addressed at the previous rising edge of ref_clk. A read of MONITOR_LOW is any cycle with that address and we low.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x00 | [0] restart (write 1, reads 0), [1] force, [3:2] window (k − 9), [6:4] forced band |
| 0x1 | STATUS | ro, [1] w1c | 0x08 | [0] lock, [1] loss (sticky), [2] cal_fail, [3] gear, [6:4] state |
| 0x2 | BAND | ro | 0x04 | [2:0] band, [5:4] searches since the last lock |
| 0x3 | SEARCH_VALID | ro | 0x00 | bit n set when code n was counted in the last search |
| 0x4 to 0xB | SEARCH_ERROR0 to 7 | ro | 0x00 | count minus 512 for codes 0 to 7, two's complement, saturated |
| 0xC | MONITOR_LOW | ro | 0x00 | monitor result [7:0], copies [15:8] to MONITOR_HIGH |
| 0xD | MONITOR_HIGH | ro | 0x00 | monitor result [15:8] as held at the last MONITOR_LOW read |
| 0xE, 0xF | | ro | 0x00 | read as 0 |

The state field reads 0 for wait, 1 for search, 2 for choose, 3 for acquire and 4 for track. With force set, every search is replaced by the forced band, which goes straight to acquire and still counts as a search for cal_fail. A new forced band takes effect at the next search, and a new window length applies to the window in progress.

## Verification

`python3 benches/characterise.py logic` (bench logic, no corners) runs three checks:

- The reset test in tests/rtl/ runs pll_ctrl in Icarus with div32 3% slow and drifting, narrow fll_act pulses, register reads and a second reset between edges. It prints the number of output bits that were X or Z at any edge from reset onwards (unknown_outputs).
- Yosys (read_slang, synth -top pll_ctrl) prints the cell count (cells) and fails on any inferred latch.
- model/logic_bench.sv closes the real-number loop model around pll_ctrl and checks each case. benches/logic.py places 3.2 GHz in the model's tuning table with freq_scale and runs every case as its own Icarus run. It prints cases, failures (cases with any miss, each listed by name) and cal_fail_cases (cases that cannot lock and set cal_fail).

Every search in every case is checked through the bus. The counted codes must be exactly those that the decisions lead to from their own counts, code 0 included where they end on the bracket of codes 0 and 1. Each count must be within one of the model's frequency over 512 cycles, the band must be the nearer of its bracket by those counts, and it must be no more than two counts further from 3.2 GHz than the closest band. Every case also fails on an unknown output, on a failed assertion of the model, and on cal_fail where lock is possible.

| Case | Setup | Must show |
|---|---|---|
| reset_lock | each corner's parameter set | lock within 30 µs, one search, phase within 5 ps over 200 cycles |
| step_up, step_down | each set, 3.2 GHz centred in its band, ±1% reference step | loss, relock within 25 µs with no search, phase within 5 ps, loss bit set |
| bracket_01 to bracket_67 | 3.2 GHz in each bracket, alternately nearer either band | the closer band, lock |
| bracket_01_overlap25 | bands spread to 25% overlap, 3.2 GHz 0.3% above band 1 | band 1 through code 0's count, lock |
| bracket_01_counted | bands 2 to 7 moved down by 1.5%, 3.2 GHz 0.4 of the way from band 0 to band 1 | band 0 by code 0's count, where 2·e(1) − e(2) would give band 1, lock |
| too_fast, too_slow | slowest band 2% above or fastest band 2% below 3.2 GHz | cal_fail within 90 µs, two searches, no lock, acquire never left |
| up_side_only | fastest band 0.5% below 3.2 GHz, so only UP pulses | as too_slow |
| step_out | +4% reference step | one more search, another band, relock within 60 µs |
| loss | 1.5 ns reference phase step | loss bit set and cleared by writing 1, relock with no search |
| reset_in_lock | reset between edges while locked | reset values at once, second search, lock again |
| monitor_read | 3.2 GHz between bands 4 and 5, reads during the search | reads across an update return the old result, 512 in lock |
| registers | restart with the locked band forced and a 1024-cycle window, then restart alone | no search, lock, CONTROL and BAND read back, monitor 1024, then a search |
| handover_0 to handover_7 | divider offset over a whole VCO period, alternate ±1% steps | as step_up and step_down |

tests/faults/logic_count_511.patch compares the counts against 511 instead of 512. The search errors then read one count high and the bench lists the cases that miss.
