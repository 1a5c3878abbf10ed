# Control logic

pll_ctrl is synthesisable SystemVerilog clocked by the 100 MHz reference (ref_clk). It starts the loop, picks the bank code with a binary search, watches the helper loop for activity to move between acquire and track, declares lock and loss of lock, and measures the oscillator in a frequency monitor. Software sees it through a small register block on an 8-bit bus.

The top, rtl/pll_ctrl.sv, wires six blocks and gates lock with the watchdog's flag:

- div_counter counts ÷32 edges in the divider's own clock domain and carries the count to ref_clk as a Gray code through two flops.
- ref_watchdog watches the reference from the divider's clock and drops lock when the reference stops.
- activity_sync samples the activity latch of pfd_dz (fll_act) and drives its clear (fll_clear).
- pll_sequencer holds the start-up sequence, the band search, acquire and track, lock and the retries.
- freq_monitor counts ÷32 edges over 2^k reference cycles.
- ctrl_regs holds the register block.

Every flop has an asynchronous active-low reset, and Yosys infers no latch. The divider-clocked flops of div_counter and ref_watchdog are reset by en, every other flop by rst_n. The first flop of every synchroniser, whose data can change close to its clock, is a cell of its own (sync_cell), so that the logic bench can swap in a model of its aperture.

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
| gear | out | 1 | fast gear (3R/8 of the filter, both pumps raised) |
| pump_en | out | 1 | sampler gm pump enable |
| fll_en | out | 1 | helper charge-pump enable |
| realign | out | 1 | high for the one cycle after every entry into acquire, holds ÷32 and clears pfd_dz |
| lock | out | 1 | lock declared, dropped at once by the reference watchdog |
| cal_fail | out | 1 | two searches in a row brought no lock |
| addr | in | 4 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write enable, sampled on the rising edge of ref_clk |
| rdata | out | 8 | read data, registered |

The div32 domain has no clock while the oscillator is off, so its counter takes en as its reset. en falls with rst_n and is also cleared on the first reference edge of reset, so the counter is known even where rst_n starts low with no edge.

## Sequence

Every output except fll_clear is a flop, so the analog controls change once per transition and never glitch.

realign is high for exactly one reference cycle on every entry into acquire: after the search, after a loss in track, after a loss from the watchdog and when a restart with the band forced goes straight to acquire. It rises with fll_en or acquire at the edge that enters acquire and falls just after the next rising edge. A restart that finds the sequencer already in acquire leaves fll_en and acquire high and gives no pulse. While realign is high, div_tspc, div_tspc and div8 are held in a preset state and pfd_dz's flip-flops are cleared, so the reference edge at which it falls pairs with nothing. The chain counts again from its release, and its first div32 edge lands near the reference edge after that (see the README, section "Control logic").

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
- A loss taken from the reference watchdog acts like a loss in track. In acquire or track it sends the sequencer to acquire (again) with the gear on, and if lock had been declared the sticky loss bit is set. In wait, search and choose it is ignored, because the relock timer already covers a search that a gap has spoiled.

After a loss that needs no search, lock returns only once acquire has seen 8 quiet cycles, track has begun and its first 512-cycle window has counted 511 to 513 edges with the last 64 cycles quiet. In the logic bench lock returns 5.27 µs after it fell for a 1.5 ns phase step at tt, and 5.44, 6.06 and 10.60 µs after it fell for gaps of 5, 50 and 500 reference cycles (commit d0c6241, with the divider realigned on entry into acquire). We kept the full window rather than a shorter re-declare, because the window's count is what keeps lock off a wrong harmonic.

## Reference watchdog

Every rule above is clocked by the reference, so none of them runs while the reference is missing. ref_watchdog therefore watches the reference from div32.

- A two-bit Gray count (00, 01, 11, 10) advances on each rising edge of ref_clk.
- div32 samples it through a sync_cell and a second flop and compares each sample with the one before. Three compared edges in a row with no change trip the watchdog and set the flag missing.
- missing gates lock directly (lock = lock_declared and not missing), since the reference domain has no clock to clear it. Both are flops, so lock falls once and cleanly.
- The flag holds until the reference domain has taken the loss. When the reference returns, missing passes through a sync_cell and a second flop, the first cycle that sees it gives the sequencer a one-cycle loss, and the level (taken) goes back to the divider domain through two more flops, where it clears missing. taken falls two reference edges after missing has cleared, and no new trip is armed until it has.

In lock the div32 edge lies within about ±0.2 ns of the reference edge, so the watchdog samples the count inside its aperture. A sample resolved either way is the count before or after that edge, and the count two edges later always differs from both, so at most one compared edge in a row shows no change. A single toggling bit would not do, because old and new values alternate with it. In the search div32 runs at up to 115 MHz at ff (1.15 times the reference), so the count changes between any three consecutive div32 edges. The divider domain is held clear by en, so nothing trips while the oscillator is off, and the stale count starts only after three edges since en, once its pipeline holds real samples.

Lock falls on the 5th div32 edge after the first missing reference edge, 40 to 50 ns at 100 MHz depending on where the lock point puts div32 against the reference edge. Where that div32 edge falls inside the sampling aperture it can be the 6th (60 ns). A reference that never returns leaves lock low for good, and the loop keeps the band and the state it had.

## Frequency monitor

The monitor counts divider edges over 2^k reference cycles, with k = 9 + CONTROL.window (9 to 12), and keeps the last result in 16 bits. The count is the divider's frequency in units of f_ref/2^k, so 512, 1024, 2048 or 4096 in lock.

The first edge of a low-byte read takes the whole 16-bit result into a holding register. The first edge of a low-byte read is the first rising edge of ref_clk at which addr is MONITOR_LOW with we low, after an edge at which it was not. MONITOR_LOW returns the live low byte on that edge and the held low byte on every later edge while the address is held, and MONITOR_HIGH returns the held high byte. A read is therefore coherent however long the address is held and whenever the result updates. To take a new result, the master must leave MONITOR_LOW (or raise we) for at least one edge.

## Registers

addr, wdata and we are sampled on the rising edge of ref_clk. rdata is registered: it changes just after that edge and holds until the next one, so it returns the register addressed at the previous rising edge. A master that drives the bus on the falling edge and samples rdata on the next falling edge, as the logic bench does, has half a cycle of setup and hold either way. A held address returns the same register again on every edge, with the monitor bytes as described above.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x00 | [0] restart (write 1, reads 0), [1] force, [3:2] window (k − 9), [6:4] forced band |
| 0x1 | STATUS | ro, [1] w1c | 0x08 | [0] lock, [1] loss (sticky), [2] cal_fail, [3] gear, [6:4] state |
| 0x2 | BAND | ro | 0x04 | [2:0] band, [5:4] searches since the last lock |
| 0x3 | SEARCH_VALID | ro | 0x00 | bit n set when code n was counted in the last search |
| 0x4 to 0xB | SEARCH_ERROR0 to 7 | ro | 0x00 | count minus 512 for codes 0 to 7, two's complement, saturated |
| 0xC | MONITOR_LOW | ro | 0x00 | monitor result [7:0], taken whole on the first edge of the read |
| 0xD | MONITOR_HIGH | ro | 0x00 | monitor result [15:8] as taken at the first edge of the last MONITOR_LOW read |
| 0xE, 0xF | | ro | 0x00 | read as 0 |

The state field reads 0 for wait, 1 for search, 2 for choose, 3 for acquire and 4 for track. With force set, every search is replaced by the forced band, which goes straight to acquire and still counts as a search for cal_fail. A new forced band takes effect at the next search, and a new window length applies to the window in progress.

## Verification

`python3 benches/characterise.py logic` (bench logic, no corners) runs three checks:

- The reset test in tests/rtl/ runs pll_ctrl in Icarus with div32 3% slow and drifting, narrow fll_act pulses, register reads and a second reset between edges. It prints the number of output bits that were X or Z at any edge from reset onwards (unknown_outputs).
- Yosys (read_slang, synth -top pll_ctrl) prints the cell count (cells) and fails on any inferred latch.
- model/logic_bench.sv closes the real-number loop model around pll_ctrl and checks each case. benches/logic.py places 3.2 GHz in the model's tuning table with freq_scale and runs every case as its own Icarus run. It prints cases, failures (cases with any miss, each listed by name) and cal_fail_cases (cases that cannot lock and set cal_fail).

Every search in every case is checked through the bus. The counted codes must be exactly those that the decisions lead to from their own counts, code 0 included where they end on the bracket of codes 0 and 1. Each count must be within one of the model's frequency over 512 cycles, the band must be the nearer of its bracket by those counts, and it must be no more than two counts further from 32 times the reference than the closest band. The bench counts searches itself, as entries of the sequencer into search, so a search restarted by reset counts too. Every case also checks realign on the falling edge of every reference cycle: it must be high exactly in the cycles in which fll_en and acquire have just both become high, and low in all others, and every case must enter acquire at least once. The parameter sets of the cases carry no realign_offset_s, so the model puts the first div32 edge after each release on the VCO edge nearest the reference edge. Every case also fails on an unknown output, on a failed assertion of the model, on cal_fail where lock is possible, and on any trip of the watchdog except the one that a gap case expects.

While lock is high, the bench checks the oscillator's frequency against the reference. It takes the oscillator's cycles over the last 16 reference cycles, and the ratio must lie within 0.1% of 32. After a disturbance the loss rules need time to act, so a ratio outside 0.1% is a miss only where lock is still high 4 cycles after the divider edge has moved by the helper's whole dead zone (dz_track_up_s plus dz_track_dn_s, from one side of it to the other), counted from the start of the 16-cycle window in which the ratio first left. The 4 cycles are the helper pulse setting fll_act, the sample reaching active, the second consecutive active cycle and the lock flop. On the 31st or 33rd harmonic the divider edge moves by a VCO period every reference cycle, so a wrong lock is caught within a few cycles of its declaration with the design's dead zone, and within about 130 cycles even with the silenced helper of the harmonic cases.

In the cases that cannot lock, no lock may be declared, and every track stretch must end by the loss rule. A stretch is a miss where it is still running 4 cycles after the divider edge has moved by the helper's whole dead zone since the stretch began, the same latency as above. Where the helper is silenced it may last until the relock timer ends it. With 32 times the reference 0.1% outside the bands, acquire hands over to track four times before cal_fail, and each stretch lasts 42 to 49 cycles.

| Case | Setup | Must show |
|---|---|---|
| reset_lock | each corner's parameter set | lock within 30 µs, one search, phase within 5 ps over 200 cycles |
| step_up, step_down | each set, 3.2 GHz centred in its band, ±1% reference step | loss, relock within 25 µs with no search, phase within 5 ps, loss bit set |
| reference_low, reference_high | each set, reference moved so that 32 times it is 3.12 or 3.28 GHz | as reset_lock, on the band that the search scoreboard accepts |
| reference_above, reference_below | each set, 32 times the reference 0.1% above the fastest band or below the slowest | cal_fail within 90 µs, two searches, no lock, track stretches ended by the loss rule |
| bracket_01 to bracket_67 | 3.2 GHz in each bracket, alternately nearer either band | the closer band, lock |
| bracket_01_overlap25 | bands spread to 25% overlap, 3.2 GHz 0.3% above band 1 | band 1 through code 0's count, lock |
| bracket_01_counted | bands 2 to 7 moved down by 1.5%, 3.2 GHz 0.4 of the way from band 0 to band 1 | band 0 by code 0's count, where 2·e(1) − e(2) would give band 1, lock |
| too_fast, too_slow | slowest band 2% above or fastest band 2% below 3.2 GHz | cal_fail within 90 µs, two searches, no lock, track stretches ended by the loss rule, no search after cal_fail |
| up_side_only | fastest band 0.5% below 3.2 GHz, so only UP pulses | as too_slow |
| harmonic_31, harmonic_33 | helper silenced (dead zones and thresholds of 20 ns), band 0 on the 31st or band 7 on the 33rd harmonic at mid-window | as too_slow, with long track stretches allowed |
| step_out | +4% reference step | one more search, another band, relock within 60 µs |
| loss | 1.5 ns reference phase step | loss bit set and cleared by writing 1, relock with no search, relock time printed |
| reset_in_lock | reset between edges while locked | reset values at once, second search, lock again |
| reset_in_search | reset 6 µs into the first search | two searches counted, lock |
| monitor_read | 3.2 GHz between bands 4 and 5, six reads across updates from reset on, the address held 4, 3, 2 and 1 edges | both bytes from the result at the first edge, the low byte steady while held, 512 in lock |
| registers | restart with the locked band forced and a 1024-cycle window, then restart alone | no search, lock, CONTROL and BAND read back, monitor 1024, then a search |
| handover_0 to handover_7 | divider offset over a whole VCO period, alternate ±1% steps | as step_up and step_down |
| gap_5, gap_50, gap_500 | reference edges removed in lock for 5, 50 and 500 cycles | lock low by the 6th div32 edge after the first missing edge, one trip, loss bit set, relock through acquire and track with no search, phase within 5 ps |
| gap_never | reference edges removed in lock for good | lock low by the 6th div32 edge and still low 5 µs later |
| aperture | div32 moved through the reference's rising edge in lock, ±100 ps in 10 ps steps of 32 cycles, with the aperture model | lock held, no trip, samples resolved inside the aperture |

The reference cases scale the sampler's window and the track dead zone with the reference period, because both are timed from it in the circuits. The aperture case is built with model/sync_cell_aperture.sv in place of rtl/sync_cell.sv. That model resolves a sample at random (fixed seed) between the old and the new value of any bit that changed within 50 ps of its clock edge. tests/rtl/sync_cell_aperture_tb.sv checks that it holds the old or the new value 200 ps from the edge and gives both at random 20 ps from it.

The last run of the whole bench (`signoff sim signoff/pll.toml logic`, commit d0c6241, model) gave 54 cases, no failure, 11 cases flagged with cal_fail, no unknown output and 1486 cells with no latch, in 90.9 CPU-seconds on a shared machine. realign pulsed once on each of the 578 entries into acquire over the 54 cases, 1 to 119 a case, and at no other time. In its aperture case 340 samples of the watchdog and 340 of the divider counter fell inside the aperture.

tests/faults/logic_count_511.patch compares the counts against 511 instead of 512. The search errors then read one count high and the bench lists the cases that miss. Three more deliberate test bugs are applied by tests/test_logic.py to a copy of the tree, each running only the case that must catch it:

| Patch | Bug | Case that lists a miss |
|---|---|---|
| logic_torn_monitor_read.patch | the holding register taken again on every edge of a held low-byte read | monitor_read (0x01FE to 0x0200 read as 0x02FE) |
| logic_any_harmonic.patch | the lock rule accepts any count | harmonic_31 and harmonic_33 (lock held at 31.0000 and 33.0000 times the reference) |
| logic_no_watchdog.patch | the watchdog unconnected | gap_never (lock still high 21 div32 edges after the reference stopped) |
