# Design failures

Each entry is a failure seen in a simulation of this design, with its cause and the fix. All are schematic-level runs at tt unless a corner is named.

## bias_gen

- The start-up never released and the outputs sat at 90 µA. The start-up device pulled the mirror gate to vss and starved the loop. Its current now goes into the resistor node, so it switches itself off.
- The loop had no headroom at 1.8 V, because a pfet_01v8 needs 1.28 V of Vsg at 10 µA. The mirrors are pfet_01v8_lvt and the loop NMOS is nfet_01v8_lvt.
- The currents came out 29% high. The resistor was sized for 0.55 V of Vgs and the real Vgs is 0.69 V, so the resistor was lengthened.
- The single-finger pump mirror gave 5% more current than one finger of the two-finger reference. Its width is now 3.8 µm.
- The bench read 1.6 µA of supply current with en low. This was trap ringing that changed sign every step, so the bench now averages the current.
- vvar floated while disabled, and the second start-up could not be measured. A pull-down gated by en now holds it.

## vco_core and vco_bank

- The first tank ran at 5.77 GHz because it was about 0.86 pF short. A fixed differential MIM was added in the bank.
- The swing reached 1.3 to 1.8 V with no regulation, because only a subthreshold diode pulled the class-C NMOS bias down. That node now has a 40 kΩ pull-down, a PMOS source and an NMOS mirror sink.
- A common-mode amplifier against vdd/2 could not be compensated, with a loop gain of about 40 near poles at 10 to 30 MHz. The class-C PMOS gate now takes its DC level from the tank midpoint, so the PMOS sets the level that its own current needs. There is no vdd/2 reference, and the tank sits at 0.69 to 1.00 V across corners (open).
- The core did not start for about 250 ns, because the peak detector read a full swing at enable while the tank sat at vdd. The sense node is now held at vdd while the core is off.
- The detector offset grew with the amplitude, because the conduction angle was too narrow with a 1 pF hold capacitor. The hold is 0.2 pF with 16 µm followers.
- A limit cycle appeared at 1.1 to 1.3 V of swing, because a 40 µm class-C NMOS regulated on a fold of its amplitude curve. It is 24 µm now.
- The replica reference lagged the tank level, because it was fed through the gate network. It has its own light midpoint.
- The class-C NMOS bias could not rise at start-up at the slow-cold crossing, because the amplifier's input levels did not suit a standard PMOS pair. The pair is a wide low-threshold PMOS pair with a 40 µA source into the bias node.
- The core did not start at ss, 1.71 V and −40 °C (0.46 mA, tail node at 9 mV) for lack of gate drive. The previous fix mended it.
- In the first closed loop the swing was modulated between 0.64 and 0.96 V at about 36 MHz, which moved the oscillator's phase by 11 ps peak to peak. The class-C NMOS gate's bias network (0.3 pF coupling and 10 kΩ feed) squegged. A 2 kΩ feed stops it at tt, where the swing now stays within 0.78 to 0.80 V and the phase within 0.6 ps.
- At ss, 1.71 V and −40 °C the core starts, then its swing collapses and restarts about every 60 ns. The first cut did the same before the change above, and the block bench's final-window figure had hidden it. The PI amplitude loop below mended it.
- The amplitude loop limit-cycled at ff between 0.58 and 1.28 V near 65 MHz and squegged at ss and −40 °C (review V2). The class-C envelope grows at a rate set by the gn error, so the plant integrates, and the first cut added a second integrator with no phase margin left. The error pair is now degenerated and drives a series R–C, a proportional path with an integrator.
- With that linear controller start-up took up to 420 ns, and over 500 ns at ss and −40 °C, because the filter only moves at gm times the error. A start boost with a threshold sources 40 µA into gn while the swing is under about a fifth of its target.
- The tune bench's start-up run read the bands at 1.4 to 1.7 V of swing, about twice the regulated 0.8 V. The deck held en high from time zero, so the operating point had the amplitude integrator at the rail, a state no real start-up passes through, and the loop walked down from it at 1 to 4 mV/ns. The tune and loop start-up runs now enable the core after the operating point and last 350 and 300 ns.
- After enable the swing overshoots by 39 to 89% and takes 160 to 690 ns to settle within 2% (block deck, tt, ss, ff and the crossings). Every settled figure holds, but a plain PI loop cannot be made faster at ss and 110 °C without ringing at ff and −40 °C (open).
- After enable the detector's reference and the tank level crept for over 300 ns (rp from 0.50 to 0.59 V at ff), because the class-C PMOS gate took its DC level through 200 kΩ sense resistors and the 1.1 pF coupling capacitor, about 130 ns. The sense resistors are 40 kΩ and the lift sink 1.5 µA, and rp is flat from about 160 ns (band-4 start-up deck of the tune bench at tt, ss and ff). The swing of the loop bench's start-up run at tt came out 0.80 V, where it had been 1.12 V, and its trim needed one run where it had needed two.
- With the plain start boost the swing overshot by 71% at tt and 49% at ss and settled in about 250 ns, because the boost charged gn through RZ and left gz far below the bias the tank needs when it stopped. The boost now runs through a replica diode, and a follower presets gz near that bias. The overshoot is 0.4% at tt and 1.5% at ss, and 27.5% at ff, where the preset lands 10 mV high. At ss and −40 °C the preset is 0.26 V short and the start takes about 350 ns (band-4 start-up deck of the tune bench).
- A faster amplitude loop was tried eight ways (error pair four times stronger, a 1.2 or 0.9 pF integrator, 20 µA tails, an overshoot dump, a boost into gz). Each rang or limit-cycled in band 0 at ff, where the swing moves about 40 times as much as gn and the plant integrates, or left ss still creeping, where it moves 3.5 times as much near the fold of the class-C curve. The PI zero must stay near 29 ns, so the loop stays slow at ss (open).
- The boost could not lift gn above about 0.7 V, because it sourced from a PMOS pair's drain near the pair's own source voltage. It now goes through a PMOS mirror from vdd.
- The boost misfired in regulation at ss and −40 °C, because the replica ran at twice the detectors' current density and pk sat 80 mV above rp with no swing. The replica is twice one detector, the boost taps 2.5 kΩ below pk, and it has a 10 µA threshold.
- At ss and −40 °C the tank sat at 0.61 to 0.66 V and put the detector sinks and the error pair in triode. A 0.5 µA sink on the class-C PMOS gate feed lifts the tank by about 60 mV.
- Kvco was about −150 MHz/V with a 1.1% band step. The varactor went from 52 to 44 µm and the bank LSB MIM grew by 20%. Kvco was still −130 MHz/V at the lock point.
- The bands missed 3.28 GHz at ss and 3.12 GHz at ff (review V1). The bank was rescaled for a step near 2% and the fixed MIM trimmed, so the bands cover 2.93 to 3.49 GHz at tt.
- Sized from small-signal C–V, the four-section varactor still spread Kvco by ±12.6% over the lock range at ss. The section nodes swing about 0.4 V peak, which smooths each section's C–V far more than assumed. The sections were resized from the large-signal tuning curves, for ±6.8% at ss.
- The tune bench's first Kvco interval read 8.6% low, because each vtune step moves the section nodes through their 15 ns feeds. Two lead-in steps come before the first window.
- The tune bench flagged a healthy start-up tail as wandering, because the sampler's kick fell in one half of a window. The tail is now judged from window to window.
- In band 7 the swing took over 25 ns to settle when started from band 0's state. Every band now starts from a start-up run in band 4 and settles for 40 ns.
- A band change toward a higher frequency lifts the swing by up to 60% (band 4 to band 0 at ff), and the amplitude loop then walks it down at its integrator's slew for about 80 ns, while a change toward a lower frequency dips and recovers within tens of ns. The tune bench now has two start-up runs, in bands 0 and 4, and every band starts from the one at or above its frequency.
- Band 0 then still failed at its first window at ff. Below the control window the regulated swing rises steeply (0.66 V at 0.7 V, 0.72 V at 0.35 V and 0.80 V at 0.01 V), so after the lead-in steps from 0.01 V the swing was still falling through the first window. The staircase now runs down from two lead-in steps above the window, where the swing is flat.

## clk_buf, div_tspc and div8

- clk_out stuck between 1.52 and 1.8 V, because a small CML swing drove a fanout-4 taper. A full-swing inverter follows the self-biased stage, with 870 Ω loads and an 8 µm input pair.
- The duty was 44 to 47%, because each CML output alone is asymmetric. Weak cross-coupled inverters sit between the two self-biased stages, and the third stage's PMOS was sized for the duty.
- A stiffer 80 µm tail made the duty worse (55%) and was reverted.
- ngspice stopped at ff with "u0 not positive", because the kit has no valid bin for nfet_01v8 at w=6 with nf=2. The device is one finger.
- At ss and −40 °C the duty was 36.5% with clk_out stuck at 3.6 GHz, because the early stages were overloaded. The self-biased stages are larger, the coupling is 100 fF, the third stage is lighter and the final PMOS is larger.
- The duty spread is 48.4 to 53.1% over the corners, about 2.5% for each µm of the third stage's PMOS. There is no duty-correction loop (open).
- The realign reset first put div32's rising edge on the 29th VCO edge after the release with no delay in the release. Over four phases of the release against the tank the first edge came 241 ps early on average at tt and, from the chain's delay at the corners, about 390 ps early at ff. Setting the first TSPC stage high instead (the 30th edge, x1 held low against XP1 and XP2) gave 152 ps late at tt, 381 ps at ss (1.71 V, 110 °C) and 3 ps at ff (1.89 V, −40 °C), beyond a VCO period at ss. The chain's own delay moves by 229 ps from tt to ss and by −149 ps from tt to ff, so no preset alone keeps all three within a VCO period.
- Two inverters of l = 0.6 µm in each TSPC stage's reset path, with the 29th edge, gave 150 ps at tt, 455 ps at ss and −77 ps at ff. With l = 0.42 µm they give −7, 221 and −155 ps, which is kept (divider block deck at the lib corners, circuits of commit d389200). With the release path's wire loads the mean at ss reads 299 ps (commit b24e094), because one of the four phases then misses the clock edge it had caught.

## ref_buf, sampler and gm_pump

- A pump bias diode sat at 0.42 V with no headroom at 1.45 V, because it was a regular long PMOS. It is a low-threshold diode with L = 0.8 µm.
- At 16 times the current in the gear the input drains collapsed and the PMOS bottoms went into triode. The gear now uses four times the tail current and a parallel degeneration resistor, and doubles the cascode bias current.
- The pump showed about 800 nA of output offset, because internal nodes swung to the rails each window. The leg current is now steered to dump cascodes.
- The bias sagged and the NMOS bottoms went into triode, because the cascode gate charge exceeded the 1 µA bias branch. The cascodes are smaller and the bias branch carries 3 µA.
- The operating point put a node at 170 V. A short, narrow res_xhigh_po turns negative near 60 V in the kit's voltage coefficient. The gear resistor is wide and long, with its switches at its ends.
- The normal gear was wrong for about 20 ns after start, because the hold nodes started at 0.12 V and the 1 µA mirrors slew slowly. The loop bench starts the hold nodes at the tank level.
- samp came out 680 ps wide, because the MIM delay loads were too big. The MIMs are smaller, over seven stages.
- The pump's gm depends on the held common mode (1.16 µS at 0.7 V, 1.08 µS at 0.9 to 1.1 V, 0.86 µS at 1.3 V), and about a quarter of the normal gm comes from the transistors rather than the resistor (open).
- In the gear the output resistance was 1.41 MΩ at 27 °C and 0.88 MΩ at 110 °C, below 20 MΩ divided by 16, because the PMOS bottoms and cascodes ran out of headroom within 0.35 V of vdd. They went from 3 to 6 µm, for at least 4.1 MΩ at every corner and at 110 °C.
- The block-parameter run read gm as negative, because the inputs changed while the pump window was open. They now change just after the reference edge.
- The held-sample slope read 6% low from a straight-line fit. A cubic fit within a sixth of a period of the zero reads it within 0.5%.

- After a held-input step the pump's first window carried 26% more than its settled charge at tt, because the input pair charged the poly ends of Rdeg and the tail drains through the 1 µA mirrors. Rdeg is drawn in two halves, whose midpoint does not move for a differential input, and the first window is 10% high at tt with gm, output resistance and offset unchanged. The first window is still 23% short at ss for a 0.6 V step, and 9 to 17% short in the gear. A 4:1 mirror ratio, smaller mirror units, larger gear tails and neutralising capacitors each mended one case and broke another (offset, output resistance at ss, or 4 to 8 fF on the 10.6 fF hold capacitors) (open).

## pfd_dz, fll_cp and loop_filter

- fll_act was not set at 60 to 100 ps of error in acquire, because the narrow excess pulse died in slow gates. A 3-input NAND with a strong inverter now qualifies it. The threshold lies between 40 and 100 ps (open).
- An extra track pulse followed the reset, because the two raw outputs fall with a small skew. The excess pulse is blanked by the flip-flop's armed node.
- The track dead zone spread from about 345 ps at ff to 605 ps at ss. The delay was almost all an xhigh_po and MIM RC, and both follow the res and cap corners while ngspice applies no temperature coefficient to that resistor. Each side now charges about 10 fF from a 17 µA source set by a self-biased reference inside pfd_dz, which moves under 10% between corners, so the dead zone is 440 to 475 ps at tt, ss and ff.
- The ss acquire threshold was 135 ps, outside 40 to 100 ps. The raw-output inverters' PMOS went from 2 to 4 µm, for 85 ps.
- The pfet switches leaked 10 nA/µm at 110 °C at L = 0.15 µm. They use L = 0.25 µm.
- The gear current was 14 times the normal, not 16, because multi-finger devices carry more current for each µm. The widths were trimmed.
- The pulse charge was 2.3 times too high, because the current sources went from triode to saturation and kicked their bias line. The idle current is now steered to the rails, and the gear bias is gated by gear.
- The dn charge was 40% low, because minimum-size gates were too slow for the wide switches. They were resized.
- The helper pump delivered −14.7 fC at zero error, because up and dn saw unequal loads. Equal input buffers brought it to −5.8 fC.
- The preset value was 31 mV low and the gear moved the zero by only 3.59 times, because the switches were weak. They were widened.
- In the fast gear, track pulses shorter than about 100 ps are lost in fll_cp's gear gates, so the pump's dead zone is about 100 ps wider than the PFD's (open).
- A `>` in an ngspice `.control` block is a redirect and wrote a stray file. The benches use `gt` and `lt`.
- After a 1% reference step the model took 1.5 to 1.9 µs to settle, against 1 µs. Loss was seen within 0.09 µs, but the helper loop rang in the gear (damping about 0.4) and acquire took 1.3 µs. The proportional gear output of fll_cp now carries four times its current (about 640 µA at tt), which settles the model's step cases within 0.69 to 0.90 µs at tt, ss and ff with the block figures of that change.
- With the wider gear switches, an 80 ps up pulse died in the gear path, because heavier buffers loaded the 1 µm input inverter. The buffers and NANDs keep their sizes and a tapered inverter chain drives the wide switches.
- The loop's bandwidth ran to about 4 MHz at tt with the cube law of Kvco, above the 3.75 MHz limit. Centring the gain on the corners' mean (gm times 0.83) put ss lock points below 2.25 MHz, so gm_pump's degeneration was lengthened for 0.9 times the gm, which the closed form puts at 2.77 to 3.66 MHz at tt and 2.41 to 2.71 MHz at ss. The ff table of that time was not steady, so ff was not judged in that choice.

## Model

- The model's bandwidth read 8% high against the closed form of the same sampled loop. A pump window that closed on the next reference edge was reopened by that edge before it closed, so the pump never stopped. The window now closes before the edge reopens it.
- Bands that the search would choose on another die read up to 4.7 MHz at tt. The bench moved each band's lock point to 3.2 GHz by scaling the whole table, which scales Kvco in proportion to frequency. At 3.2 GHz every band holds the same total capacitance, so Kvco goes as the cube of frequency, and the transform now follows that.
- At ss the search's counts for bands 0 and 1 tied, band 0 was chosen, and the −1% step then left the band's range. The bench judges only the steps that stay inside the chosen band and prints how many did not.
- The dead-zone margin at ss read −55 ps. At ss the −1% step asks for 3168 MHz, below band 0's lowest frequency (3172.6 MHz), so the divider slips 14.6 ps a cycle. Each time the slip passed zero, acquire handed over to track, and the spacing walked out to the dead zone before the helper took over again. The measurement counted that walk, so the need it gave was the dead zone itself plus the detection delay. A step outside the band now counts only the hand-over after reset, and the need at ss is 177 ps in the rehearsal at commit 1fbda7f (the divider offset near half a VCO period plus a residual of about 24 ps). In a longer run of that case the relock timer starts a search, which picks band 1 and locks.
- The model took the held-sample slope at the median swing of the tuning table. After a band change at ss the swing takes longer than the staircase to recover, so the median read 0.716 V where the loop runs at 0.803 V. The slope is now taken at the swing that the lock band reads at the lock point's vtune (0.800 V at ss).
- The block decks drove the sampler from the tank stand-in through 200 Ω, the tank's impedance at resonance. The sampler's own kick then reached the tank waveform, and the held slope read 16% above the tank's at ff. The decks now use 20 Ω, the reactance of the tank capacitance at 3.2 GHz, as the loop bench's settling run does. A parallel RLC stand-in (202 Ω, 1 nH and 2.47 pF a side) gave the same held slopes within 2%.
- The model took a nominal sample delay of 250 ps at every corner. The detector's block run now gives it, from the pump window's close to samp's fall less the held sample's zero phase: 448 ps at tt, 680 ps at ss and 312 ps at ff (signoff sim of bench model at commit 9289594).
- The first scaling of the table by the trims' Kvco took the factor against the table's straight segment at the lock point. That factor also holds the segment's own error at that one vtune (3.6% at ff, where the trims, the search point and the staircase agree within 1%), and scaling every band by it put the bandwidth at 3.81 MHz at ff and 3.85 MHz at ss_cold against 3.75 MHz (signoff sim at commit 9289594 and crossing run `model_9289594`). The factor is now the trims' Kvco over the staircase's own slope at the lock point, so only the difference between the two measures is carried to the other lock points.
- In bench loop's routine a trim that lands within 20 mV of the one before takes its Kvco from the search point's slope, a secant from vdd/2 down 0.2 V, not from the trims. The trims landed 0 to 12 mV apart at every corner and crossing, so kvco_trim_mhz_per_v is that secant in every run here. At ss_cold it reads 126.8 MHz/V where the staircase gives 116.6 MHz/V at the lock point, and the two trims 10.2 mV apart give about 109 MHz/V (crossing run `model_9289594`).

## Control logic

- The first reference watchdog tripped once in nearly every case of the logic bench, about 30 ns after the oscillator started, with the reference running. Its divider-side pipeline resets to equal values, so the first comparisons after en rose counted as edges with no change. The stale count now starts only after three div32 edges since en. The bench counts the watchdog's trips and fails any case with a trip that no gap explains, which is how this was seen (signoff sim of bench logic before commit e9462d0, model).
- A first cal_fail check allowed track stretches of at most 3 cycles with no lock. With 32 times the reference 0.1% outside the bands it failed cases that the logic handled right, because the helper stays quiet for 42 to 49 track cycles while the divider drifts 10 ps a cycle across the dead zone. The check now ends a stretch by the loss rule's latency after the divider has drifted through the whole dead zone, and it still catches a sequencer with no activity loss (95 cycles, 5 past the dead zone, in a trial at ss).

## Closed loop

- The first closed loop with the transistor detector ran away by several VCO periods. The pump's window is open while the reference is still low, so the pump integrated the uninitialised hold capacitors onto vtune for 50 ns and moved the oscillator about 30 MHz, beyond the pull-in range. The logic now enables the sampler pump at the first reference edge.
- The first whole transistor run started with the divider 3.9 ns from the reference edge, so the helper loop fired in track and pulled the oscillator about 12 MHz away while the sampler loop held on. The open-loop preset run had held vtune with a bench source while the loop run let it float. The two runs therefore differed before the first reference edge, and the divider came out of power-up in another state. Both runs now let vtune float, and the bench fails when the divider starts more than 300 ps from the reference.
- The second whole transistor run locked, but held within 5.04 ps over the last 30 of 90 reference cycles, against the 5 ps limit. The oscillator was still drifting, with the tank's common mode creeping from 0.933 to 0.938 V and vtune falling from 0.835 to 0.821 V. The tank's common-mode nodes now start at the level the loop settles to. A run of 150 cycles then held within 0.25 ps, and within 0.97 ps over its first 80 cycles.
- The loop bench of 150 cycles did not finish within signoff's 45 minute time-out in a clean-clone CI run. The run is now 80 cycles, and the bench may take 90 minutes. In the clean-clone CI run it then held within 3.42 ps from a 66.9 ps start.
- The loop bench first instantiated the top with vdd tied to ground, so every transistor block was unpowered. The stand-ins, which need no supply, had hidden it.
- A whole transistor run of 160 cycles at tt settled, and its error undershot by 9.5% of the step where the first cut's undershot by 22%. vvar, now four stiff section biases, stays within 0.4 mV after 70 ns. What is left of the tail is the loop's own, from the zero at fc/8, and an 80-cycle run would still drift 1.26 ps over its last 30 cycles. A settled whole run is therefore over 30 CPU-minutes a corner, and CI uses the split run.
- Restarting the whole deck with uic from a saved state aborted at 63 fs with "timestep too small", because the kit's BSIM4 internal body nodes take no .ic and start at 0 V. Runs restart from an operating point with the quiet nodes held and a 10 mV tank kick.
- A start 100 ps after the zero crossing gave 61 to 74 ps steps and 38% agreement at ff, because large held samples push the transistor pump out of its linear range while the model's pump stays linear. The settling run starts 55 ps late of the expected lock point.
- The model was preset at 3.2 GHz while the transistor preset ran 0.28 MHz high, which gave 36% agreement where 23% was due. The model now starts at the trimmed frequency.
- The model and the oscillator stand-in left out the varactor gates on vtune, about 0.37 pF at tt beside the filter's 0.5 pF C2, so the transistor loop halved its error in 75 ns against the model's 61 ns. The block parameters now measure that load, and both add it.
- The stand-ins broke when bias_gen and vco_bank gained vvar0 to vvar3. Each stand-in now takes the port list of the block it replaces.
- The loop bench's start-up run at ff never left its operating point. With the core disabled and the tank nodes held at their starting levels, gmin stepping drove the kit's res_xhigh_po body voltage out of range in the loop filter, source stepping found the matrix singular at clk_buf's AC-coupled divider input, and ngspice's transient operating point ran for over 40 minutes. The loop decks use KLU, which found the point by source stepping in every run made by hand. In the clean-clone rehearsal at commit 941ada0 KLU failed it once at ff, and the transient operating point ran for over 30 minutes until the run was stopped. The decks now bound that fallback to 50 ns of 0.1 ns steps (`optran`), which settles the point in about 16 s.
- The clean-clone rehearsal at commit ff52e8b ended SIGNOFF FAIL, because bench tune at ff ran into signoff's 20-minute time-out in its last band run. The machine was slower that day (the same loop bench at tt took 53.9 against 38.5 CPU-minutes), and the tune bench had taken 18 of its 20 minutes in the run before. It now has 30 minutes, and bench model, which measures the same table and took 22.5 of its 30 minutes at ff in that run, has 40.
- The sign check on the first transistor step failed at tt (+1.0 ps), because the pump acts only from the first window on. The check is made over the ten cycles.
- The settling run took 972 time points a reference cycle at tt, about 690 of them in the 0.8 ns sampling window, because ngspice cuts its step after every breakpoint of the 5 ps grid. A 20 ps grid (454 points) and no grid (318 points) moved the sampled phase of a 40-cycle run by 0.27 and 0.78 ps, and fine steps over only the last 250 ps of the window (530 points) by 0.46 ps, so the grid stays. The stand-in's swing is now switched off between sampling windows, which moved the phase by at most 0.03 ps and cut the run from 16 to 8 minutes in the loop bench at tt.
- With the swing settled, the model still ran ahead of the settling run at tt (27.9% agreement). In the first reference cycle the transistor pump moved vtune by 2.7 mV where the model moved it by 6.7 mV, while the next cycles agree within 10%. The held sample jumps from zero to 0.73 V at the phase step, and the pump's internal nodes, biased from 1 µA mirrors, need most of a window to follow. Enabling the pump before the first sample gave 3.2 mV, so it is not the pump's turn-on. The pump's gm at 0.6 V of held input is 9% above its gm at 0.1 V in the normal gear and 28% below it in the gear, so a limiting pump in the model would not mend it either (open).

## Attempts at the open rows

Each attempt is a run of the bench named, on the schematic or in the model. The tuning rows at ff are met since attempt 7 and are kept here as the record.

- tune_low, tune_high and tune_overlap at ff (bench tune):
  1. The first-cut bank covered 3.186 to 3.663 GHz at ff, so tune_low failed, and the amplitude loop oscillated near 50 MHz (review V1, V2).
  2. The re-centred bank with the PI amplitude loop, its start-up run holding en high from time zero: the swing was 1.4 to 1.7 V at every step and the start-up tail wandered 4.2 MHz, so the bench failed at ff and tt.
  3. Enable after the operating point and 40 ns of settling a band: the first steps of bands 0 to 3 and band 0 at 1.2 V were not steady at ff, and one step each at tt and ss.
  4. 70 ns a band: tt and ss pass (2.920 to 3.485 GHz and 2.772 to 3.292 GHz, 46.4% and 30.3%), ff still fails at the first steps of bands 0 to 2 (clean-clone run at commit 1bbcba7).
  5. 130 ns a band: ff failed at the first two steps of bands 0 and 1, and tt at the first two of band 0, because the swing rings for over 100 ns after a band change in the top bands. The bench keeps 70 ns.
  6. Two start-up runs, in bands 0 and 4, each band starting from the one at or above its frequency: ff failed at the first step of bands 0 and 1, where the swing was still following the lead-in steps from below the window.
  7. The staircase run from the top down, with its lead-in above the window: ff passes, 3.082 to 3.687 GHz with 57.2% overlap (signoff sim at ff). At ss the start-up tails, whose vtune now sits above the window at 1.65 V, still wandered 0.48 and 0.56 MHz at 350 ns (clean-clone rehearsal at commit c561d09), against 0.4 MHz.
  8. Start-up runs of 500 ns: ss passes, 2.768 to 3.288 GHz with 34.6% overlap (signoff sim at ss). Bands 1 to 3 and 5 to 7 are still recovering from their band change there, at 0.65 to 0.76 V of swing against 0.78 to 0.82 V in the bands of the start-up runs.

- bandwidth (bench model):
  1. gm set to 0.9 µS, centred on the corners' mean Kvco: 2.99 to 3.63 MHz at tt and 2.28 to 3.05 MHz at ss, ff not judged because its tuning table was not steady (clean-clone run at commit 1bbcba7).
  2. The same loop on tuning tables read with a settled swing (staircase from the top): 3.52 to 4.02 MHz at tt, 2.64 to 3.02 MHz at ss and 4.03 to 4.78 MHz at ff (clean-clone rehearsal at commit 941ada0). The earlier tables had read the swing about 10% low at tt. The held-sample slope runs from 13.4 mV/ps at ss to 20.1 mV/ps at ff with the swing, which no single gain can fit.
  3. The held-sample slope at the lock point's own swing: 3.47 to 3.96 MHz at tt, 2.93 to 3.33 MHz at ss and 4.03 to 4.78 MHz at ff (model on the tuning tables of the rehearsal at 941ada0, with fresh block runs). Dummy switches on the hold nodes, 8 µm switches and a local gate buffer were tried on the detector deck, and each left the held slope's ff-to-ss ratio between 1.17 and 1.25, so the sampler was kept.
  4. The 20 Ω tank stand-in in the block decks, then the pump's degeneration lengthened from 263.8 to 326 µm (0.90 to 0.76 µS at tt): 2.76 to 3.16 MHz at tt, 2.50 to 2.86 MHz at ss and 2.88 to 3.42 MHz at ff, peaking at most 1.18 dB (clean-clone rehearsal at commit 1fbda7f). Met in the model at every corner.
- model_agreement (bench loop):
  1. 43.6% at tt and 60.9% at ss, with the swing still settling from the start-up run (signoff sim and clean-clone run at commit f4f595e).
  2. 27.9% at tt with the faster tank-level feed, which settles the swing before the trim run (signoff sim).
  3. Enabling the pump before the first sample: the first cycle's vtune step went from 2.7 to 3.2 mV against the model's 6.7 mV (40-cycle settling runs at tt), so it was not kept.
  4. With the preset start, the split degeneration and the settled tuning tables: 22.2% at tt and 27.3% at ss (clean-clone rehearsal at commit 941ada0).
  5. The 20 Ω tank stand-in in the block decks and the pump of bandwidth attempt 4: 14.9% at tt, 25.7% at ss and 4.2% at ff (clean-clone rehearsal at commit 1fbda7f). At ss the phase step leaves a held sample near 0.9 V. There the source of the pump's low-side input falls to about 30 mV and its tail leaves saturation, so the first cycle moves vtune by 1.3 mV against the model's 4.1 mV, while the next two cycles agree within 1%.
- dead_zone_margin (bench model):
  1. 224 ps at tt and 274 ps at ss (clean-clone run at commit 1bbcba7); with the settled tuning tables 228 ps at tt and 249 ps at ff, but −55 ps at ss, where the least quiet dead zone rose from 170 to 500 ps (clean-clone rehearsal at commit 941ada0).
  2. Steps outside the band count only their reset: 229 ps at tt, 267 ps at ss and 245 ps at ff (clean-clone rehearsal at commit 1fbda7f). Met.
- CPU of the benches and of CI (plan: tune 5, model 10, loop 30 CPU-minutes a corner, CI 45 minutes and 200 CPU-minutes):
  1. The whole transistor loop of 150 cycles did not finish within signoff's time-out. The loop bench became the split run, ten transistor cycles and a settling run on behavioural stand-ins of the oscillator and dividers (clean-clone run at commit f4f595e: 64 minutes, 276 CPU-minutes, with the tune step failing early at tt and ff).
  2. The stand-in's swing switched off between sampling windows: the settling run went from 16 to 8 minutes at tt (signoff sim). The decks solve with KLU and bound ngspice's fallback operating point, after the start-up run at ff hung for over 30 minutes (clean-clone rehearsal at commit 941ada0: 58 minutes and 313 CPU-minutes with that hang).
  3. The pump change of bandwidth attempt 4 and the 20 Ω stand-in: 56 minutes and 299 CPU-minutes (clean-clone rehearsal at commit 1fbda7f). Bench loop takes 38 to 40 CPU-minutes a corner, bench model 19 to 21, and the tuning table, which bench tune, model and loop each measure, about 13 of them.
  4. The tune bench's start-up runs at 25 steps a VCO cycle in place of 50: 110 against 175 CPU-seconds for the start-up run in band 0 at ss, with the same tables within 0.2 MHz and tails within 0.30 MHz at tt, ss and ff (signoff sim of the tune bench at each corner). The band runs, which give the frequencies, keep 50 steps.
  5. Two-core rehearsal of commit 0a1e760 (`taskset -c 0,1`, clean clone, empty HOME), stopped after 36 minutes to take the trims' vtune fix: bench model took 25.2 CPU-minutes at tt and 22.4 at ss, against about 15 for the same bench in signoff sim. Three loop benches ran on the other six cores for most of that time.
  6. Two-core rehearsal of commit 966aff8, on an otherwise idle machine, stopped after 21 minutes: each band run of the tuning runs took about 1.8 CPU-minutes where it takes 1.1 to 1.4 alone, because signoff runs two benches on the two cores and each started two simulations, four on two cores. A bench now starts one simulation at a time on a machine of two cores or fewer.
  7. Two-core rehearsal of commit 5e241c3 with one simulation a bench: bench loop took 22.9, 22.3 and 24.5 CPU-minutes at tt, ss and ff, within the plan's 25; bench model took 18.2, 17.3 and 18.3, against 10.
  8. The same benches of commit 2361332 side by side on an otherwise idle machine of eight cores (signoff sim at tt, each ngspice run timed): bench model took 11.7 CPU-minutes (tuning runs 8.3, block runs 2.2, model cases 1.1) and bench loop 15.2 (start-up 1.9, search 1.9, trims 2.2, block runs 1.0, settling run 5.1, transistor run about 2.5). The rehearsal's figures were about 1.5 times these, on the same code.
  9. The band change settled in a run of its own at 25 steps a VCO cycle, and the staircase continued from its last tank peak at 50 steps: the table at tt came out the same (2.9206 to 3.4745 GHz, 44.7% overlap), but a coarse step after a band change cost 4.8 ms against 3.1 ms for a fine one, so a band took 48 CPU-seconds against 50 (make tune at tt, beside other runs). Not kept.
  10. Breakpoints 2.5 fine steps apart in the settling run's windows, in place of one fine step apart: 23% fewer points at tt and 10% less CPU beside other runs, but the phase record moved by up to 1.7 ps of its 62 ps step and by 0.5 ps at its end (settling deck of the run of attempt 8, rerun). Not kept, because model_agreement at tt stands at 16.2% against 20%.
  11. The band change's settling set by the codes it moves: 2 ns in band 4, whose state the start-up run gives, 45 ns a code away, 60 ns two codes away and 70 ns beyond. In the rehearsal runs of commit 2361332 a change of one code had settled within 40 ns, two within 52.5 ns and three within 57.5 ns to 2% of swing and 1 MHz, at tt, ss and ff. At tt the table moved by at most 0.34 MHz (band 3) and band 4's run took 27 CPU-seconds against 46 (make tune at tt, schematic). Kept, with 50 ns a code away.
  12. The settling run cut from 75 to 60 reference cycles, since the error had settled within 0.6 ps by cycle 30 at tt and ss, and the last 30 cycles give the drift: at tt the drift was 0.43 ps, model_agreement 17.0% against 16.2% with 75 cycles, and bench loop took 13.8 CPU-minutes with the search of attempt 11 (signoff sim at tt beside a rehearsal). With the band settled before the trims (loop bench attempt 7 below), the settling run at ss took about 45 cycles to come within 1 ps, and the clean-clone rehearsal at commit 70de7bb failed bench loop at ss with 3.55 ps of drift over the last 30 of 60 cycles. Reverted to 75 cycles.
  13. Two-core rehearsals the same night: commit 2361332 ended SIGNOFF OPEN in 53 minutes and 103.6 CPU-minutes, and commit 70de7bb (attempts 11 and 12 and the loop bench's settled band) took 67 minutes and 130.5 CPU-minutes and failed at bench loop at ss. Between them one tuning-run deck went from 44 to 54 to 60 CPU-seconds on an otherwise idle core, so a good part of the difference is the machine. The clean-clone run of commit 4498d34 on six cores took 127.7 CPU-minutes.
  14. Benches model and loop share one start-up run. The loop's start-up now runs at the staircase's top vtune, as bench model's does, and within one signoff run the first bench to reach the deck runs it while the other waits and takes its raw file (`spice.shared_run`, keyed on the deck and the lines of the files it includes). The pump's block run is shared the same way. The loop's search then settles code 4 for 50 ns after vtune moves from the top to the preset. Its reads came out 0.1 to 1.2 MHz lower, with the swing 2 to 4% higher, and it chose the same band at tt, ss and ff (signoff sim, runs `s1_tt`, `s1_ss`, and both benches at ff in one signoff folder, where the raw file was taken, not run again).
  15. Breakpoints 12.5 ps apart through the settling run's windows in place of 6.25 ps. ngspice restarts at a tenth of the gap after each breakpoint, so the 6.25 ps grid gave about four steps of 0.6 to 2.5 ps for every 6.25 ps. On the first 13 cycles of the tt settling deck the 12.5 ps grid took 65.8 against 75.7 CPU-seconds, and moved the phase record by at most 0.59 ps, where a grid of 3.1 ps moved the committed record by 0.62 ps, so the committed grid is no closer to a finer one. Without breakpoints it took 58.2 CPU-seconds and moved by 0.96 ps. Kept at 12.5 ps. These experiment decks ran without signoff's `.spiceinit`, so they compare with each other only.
  16. The detector's block run with fine steps only from 0.1 to 1.2 ns after each reference edge (breakpoints 12.5 ps apart), where samp tracks and holds, and 12.5 ps elsewhere: 43 against 78 CPU-seconds, with the held slope 0.28% low, the zero phase within 0.13 ps and the amplitude within 0.05% of a run at 3.1 ps (12.5 ps throughout was 0.49% low). These decks too ran without signoff's `.spiceinit`. Bench model at ff, run in signoff's environment, then read a bandwidth of 2.821 against 2.831 MHz and a peaking of 1.181 against 1.178 dB. Kept.
  17. The PFD block run with coarse steps between edges: 50 ps throughout took a third of the CPU but moved the track dead zone by 11 ps, and 100 ps with breakpoints 10 ps apart around each edge saved only 18% and moved the acquire offset by 10 ps. Not kept.
  18. KLU in bench vco_start's deck: 279 against 286 CPU-seconds. Not kept.
  19. The settle run at 25 steps a VCO cycle read 11.7 to 12.1 MHz below the first trim at 50 steps and the same vtune, at tt, ss and ff. That is the trapezoidal rule's frequency warping, (2/h) atan(ωh/2) in place of ω, which slows a 3.2 GHz tone by 16.7 MHz at 25 steps a cycle and by 4.2 MHz at 50. Moved to the trims' step by the warping of its own time steps (`loopmeas.trapezoid_lag`), the settle run's frequency predicted the first trim within 0.03 MHz at tt. The first trim is now aimed from it, and lands within 0.16 MHz at tt and 0.36 MHz at ss, so one trim does where two did, and within 0.52 MHz at ff, just outside the 0.5 MHz, where a second trim follows (signoff sim, runs `s3_tt`, `s3_ss`, `s3_ff`).
  20. The search's runs at 25 steps a VCO cycle, with their frequencies moved to 50 steps the same way: at ff the three codes read within 1.4 MHz of the 50-step runs, with the same counts and band (run `s3_ff`). Kept.
  21. Bench vco_start at ff takes its steady window and band changes 400 ns earlier in place of 200 ns, because its wander over 200 to 300 ns reads 0.05 MHz, as over 400 to 500 ns (figures of the clean-clone CI run of commit f003b3c read over the earlier window).
  22. The shared runs of attempt 14 are gone (review Z1): a bench's figures must not depend on whether another bench ran first, so bench loop runs its own start-up run and pump block run again. That costs about 2 CPU-minutes a corner, the start-up run of 400 ns (about 1.7 at tt on the machine of attempt 14) and the pump run. In the clean-clone run at commit 352561d on eight cores bench loop took 10.6, 10.2 and 12.4 CPU-minutes at tt, ss and ff with its own runs, and bench model 9.4, 9.0 and 10.0. Bench model's work grew a little (the PFD run's 1 µs of settling) and took 9.4 against 14.0 CPU-minutes at tt in the rehearsal at commit e85fb39, so this machine ran about 1.5 times faster.
  22. Two-core rehearsal of commit e85fb39 (attempts 14 to 21, clean clone, empty HOME, nothing else on the machine): SIGNOFF OPEN in 59.1 minutes and 115.3 CPU-minutes, with bench model at 14.0, 13.4 and 16.5 and bench loop at 18.8, 13.9 and 18.1 CPU-minutes. Within CI's 120 CPU-minutes.

## Band-change settling (review X7)

Each run below is a schematic run of the start-up deck with its bank stepped from code 4 to 0 and then to 7, 100 to 150 ns apart, judged by `benches/vco_start.py` (the swing within 2% and the frequency within 0.2 MHz of their final values). The runs are in folders under `build/x7/`.

- With the committed loops (a 44 ns common-mode feed and a 29 ns amplitude zero) the step to band 0 lifted the swing from 0.78 to 1.15 V at tt, and the step to band 7 dropped it to 0.17 V. The integrator then walked gz at under 1 mV/ns, so each change took about 150 ns at tt, and 96 to 110 ns at ff with a ring of about 30 ns a cycle (runs `base_tt`, `base_ff`).
- Attempt 1. A 3.9 ns common-mode feed (3.1 kΩ sense, 1.4 kΩ gate feed, a 20 µA lift) with an error pair four times stronger, a 1 pF integrator and a 7 ns zero settled the swing in about 55 ns at tt, but held a ±30% limit cycle near 22 MHz in band 0 at ff (runs `v1_tt`, `v1_ff`).
- The 3.9 ns feed alone, with the committed amplitude loop, stopped the ring at ff but still took 69 ns up and 100 ns down (run `v2_ff`).
- Attempt 2. A 3.5 kΩ zero resistor, which moves the pole of gn and the class-C gate above 80 MHz, with a 4.2 pF integrator and a pair about eight times stronger settled the step down in 64 ns at ff, but band 0 rang at 50 MHz and ±2% (run `v3_ff`).
- Attempt 3. The same with half that pair settled in 60 and 68 ns at ff but over 100 ns at tt, and the 4.2 pF integrator slowed the start at ss to about 235 ns (runs `v4_tt`, `v4_ff`, and `v5_tt`, `v5_ss` with a 2.6 ns feed).
- A 2.6 ns feed (2 kΩ sense, a 25 µA lift) with the committed amplitude loop held band 0 at ff with vtune at 1.88 V steady within 0.003% (run `v6_ff188`), where the committed core holds a limit cycle. At ss the start took 318 ns and the swing was still rising at 600 ns, so the frequency wandered 0.26 MHz in the window (signoff sim at ss with an 800 ns deck, kept in `signoff_ss_1`).
- The 2.6 ns feed first used 0.35 µm wide resistors 0.2 and 0.3 µm long. At sf the operating point settled with the tank at −1.1 V and cm at 8.5 V, and the oscillator never started (signoff sim at tt). They are now 2.85 µm wide and 1.7 and 2.7 µm long.
- The frequency still creeps after the swing has settled, because vvar0 moves with the swing through the varactor feeds (46.6 to 53.5 mV over 160 ns after the start at ss, run `v7_ss`) and the node of a bank switch that turns off drifts by about 40 mV (run `v5_tt`). At tt in band 0 it moved 1.1 MHz in 45 ns at a fixed swing (run `v1_tt`). The swing also moves the frequency by about 57 MHz/V, so 0.2 MHz needs the swing within about 0.5% (open).

- The kept core has the 2.6 ns feed, 10 µA tails on the error pair, 30 kΩ of degeneration and a 7 kΩ zero resistor with the 2.1 pF integrator, about 2.3 times the committed integrator's rate with the same proportional gain. It holds band 0 at ff with vtune at 1.88 V within 0.003% (run `lc_ff188`) and starts at ss in 206 ns, but a band change still takes 61 and 70 ns at ff and over 70 ns at tt and ss (signoff sim at each corner). At ss the frequency still wandered 0.25 MHz in a steady window ending at 500 ns, so the deck keeps its steady window at 600 to 700 ns and the run stays 900 ns long. At ss_cold the oscillator stops in band 7 after the step down (crossings run `x7_ss_cold`, open).

## Cold start and band changes at ss, 1.71 V, −40 °C (reviews Z2 and U3)

At the slow-cold crossing the core started only after about 380 ns, and after a step of the bank from code 0 to code 7 its swing fell from 0.65 V to nothing and had not returned 100 ns later (crossings run `vcocore_before` of the start-up deck, schematic, commit 7e1ad03). The other crossings and tt started within 88 to 160 ns and kept oscillating.

The cause is headroom in the current-reuse stack. The class-C PMOS carries all of the core's DC current and its gate follows the tank level, so the tank settles where the PMOS gives what the NMOS side takes. At ss and −40 °C the PMOS needs about 1 V of Vsg and the standard-threshold class-B pair about 0.75 V of Vgs, so at 1.71 V the class-B tail sat in triode and carried well under its 0.5 mA. Once the amplitude loop had taken the class-C gates below threshold in band 0, only that starved class-B pair and the PMOS were left to sustain band 7, whose tank resistance is about 0.75 of band 0's. The Gm.Rp deck gave 0.74 there with band 0's regulated bias, and 1.51 at the start-up operating point (crossing ss_cold, schematic, commit 7e1ad03). A smaller swing also lowers the class-B common source, which pushes the tail further into triode, so the collapse feeds itself.

The runs below are schematic runs of a scratch deck that starts in band 0, steps to code 7 at 300 ns and back to 0 at 450 ns, read with `vco_start.py --raw --band-return` and the envelope every 25 ns.

- Attempt 1. Class-B pair on nfet_01v8_lvt at the same size, tail at 0.75 mA: the core started in about 175 ns at ss_cold, but the step to code 7 still dropped the swing from 0.68 to 0.02 V, and 125 ns later it had rebuilt only to 0.46 V, because the PMOS could not yet supply the larger tail (0.65 mA of core current at rest).
- Attempt 2. Class-B pair twice as wide on nfet_01v8_lvt with a 1 mA tail, and 50 µA in place of 25 µA through the tank-level feed, which lifts the tank by about 0.12 V: no collapse, and the pair alone started the tank within about 75 ns at ss_cold and tt. The start tap, though, sat at a fifth of the target, so the preset stopped as soon as the class-B swing appeared, and the integrator then crept at about 2 mV/ns. Band 0 held 0.5 V for 200 ns, and code 7 dropped it to 0.27 V.
- Attempt 3. The start tap moved to about 60% of the target (8 and 6 kΩ in place of 2.5 and 11.5 kΩ): band 0 settled within 100 ns at tt and 200 ns at ss_cold, and every step returned within 82 ns at tt. At ss_cold the step to code 7 still dropped the swing to 0.31 V, and it was still 5% off its final value 150 ns later, because the class-B tail fell to 0.15 V as the swing dropped.
- Attempt 4. The error pair's degeneration halved to 15 kΩ with 20 µA tails: 42.6 ns at the signoff ff corner's conditions, no ring, but ss_cold unchanged (gz rose at about 1.4 mV/ns after the step).
- Attempt 5, kept. 75 µA through the feed, which lifts the tank by about 0.17 V and keeps the tail near 0.25 V in band 7, and a 1.4 pF integrator in place of 2.1 pF: 86 ns at ss_cold for the step to code 7 and 66 ns for the step back. The Gm.Rp deck gives 1.96 at the start-up operating point and 1.72 with band 0's regulated bias at ss_cold.
- A class-B pair of the first width (24 µm) on the same tail kept the core's capacitance across p and n at 102.7 fF in place of 130.6 fF, but gave a regulated Gm.Rp of only 1.37 at ss_cold, so the wider pair stays.

The kept core was then run at every crossing and corner (schematic, commit 7e072f6 for the core):

| Condition | Start-up | Step 0 to 7 | Worst return | Gm.Rp start | Gm.Rp regulated | Tank level | Core current |
|---|---|---|---|---|---|---|---|
| tt | 68 ns | 26 ns | 56 ns | 2.62 | 1.77 | 1.10 V | 2.07 mA |
| ss_cold | 135 ns | 93 ns | 93 ns | 1.96 | 1.72 | 0.92 V | 1.85 mA |
| ff_hot | 56 ns | 19 ns | 53 ns | 2.49 | 1.74 | 1.10 V | 2.44 mA |
| ss_rescap_low | 56 ns | 49 ns | 49 ns | 2.83 | 2.10 | 1.07 V | 1.91 mA |
| ff_rescap_high | 104 ns | 58 ns | 62 ns | 2.33 | 1.52 | 1.13 V | 2.30 mA |

Start-up, tank level and current come from crossings run `vcocore_after` of the start-up deck, Gm.Rp from the same run of the Gm.Rp deck, and the returns at ss_cold from the band-return run of bench vco_start at ss with −40 °C and 1.71 V (the same models as ss_cold), the others from the scratch deck above. Bench vco_start itself gives 60, 93 and 39 ns for row vco_band_return at tt, ss and ff, with every other row of the bench met except the two out-of-reach settling rows (signoff sim at each corner).

- The amplitude loop stays stable. Band 0 at ff (1.89 V, −40 °C) with vtune at 1.88 V settles without a limit cycle, though its tank sits at 1.19 V, and bench vco_start's ff run reads 1.181 V with vtune at mid-window, close to the 1.2 V limit.
- The 75 µA lift costs about 0.1 V more tank level at every corner, and the core draws 0.1 to 0.5 mA more than before (1.85 to 2.44 mA at the crossings against 1.73 to 2.31 mA).
- The wider class-B pair adds about 28 fF across p and n (127.8 against 99.1 fF at tt, the core's own capacitance at the tank frequency from the Gm.Rp deck), about 2.3% of the tank, which lowers every band by about 1.1% until the bank takes it back.

Gm.Rp at the start-up operating point stays just under 2 at ss_cold. The deck holds en high from the start, so in its operating point the amplitude loop has driven the class-C gates to the rail, the class-C NMOS sits in triode and pulls the tank down to 0.67 V, and the class-B tail is in triode with it. The attempts above read 1.51 (first cut), 1.76 (attempt 4), 1.96 (attempt 5) and 1.85 and 1.91 with class-B pairs of 24 and 36 µm. A real start passes through that state only if the tank never starts, and the transient runs start within 56 to 135 ns at every crossing, but the figure stays unmet (open).

With the bank trimmed for the wider pair and the varactor biases on a current, the Gm.Rp deck read 1.47 with band 0's regulated bias at ff, res and cap high, against 1.5, and 1.97 at the cold start-up operating point (crossings run `oscillator`, commit c5b4925). A 1.1 mA tail gave 1.52 and 1.97, and the kept 1.2 mA tail gives 1.58 and 1.98, with 1.74 regulated at ss_cold (crossings runs `tail` and `tail12`). The core's current hardly moves (1.83 mA at ss_cold, 2.23 mA at ff, res and cap high), because the class-C PMOS sets it.

The same revision lowered the regulated swing in the bands where the loop locks, because the amplitude now varies less from band to band (0.72 to 0.85 V at ss against 0.65 to 0.95 V). The swing at the lock point fell from 0.941 to 0.839 V at ss and from 0.853 to 0.813 V at tt, and with the bank's larger step the choice region reached further towards the window's top. Bench model then read 2.23 MHz of bandwidth at ss against 2.25, and 1.015 µs of settling after a 1% step at tt against 1 µs (two-core clean-clone rehearsal at commit c5b4925, stopped once both were read). gm_pump's degeneration went from 282 to 260 µm, which gives 2.42 to 2.83 MHz at ss, 2.87 to 3.34 MHz at tt and 3.14 to 3.65 MHz at ff, peaking of at most 1.12 dB and step settling of 0.82 to 0.86 µs (`signoff sim` of bench model at each corner, commit a0023ab, schematic and model).

In the two-core rehearsal at commit d661558 bench vco_start read 0.68 MHz of frequency wander at ff against 0.2 MHz, with 0.74% of ripple, over 200 to 300 ns. The ff run's window had been moved 400 ns earlier than the deck's because the old core settled within 70 ns there. The repaired core starts within 27 ns at ff, but its frequency then falls with a time constant near 40 ns while the swing creeps up by 2.5%, and neither had settled by 200 ns. The ff run now takes the same window as tt, 400 to 500 ns, which is still well before the band search's first window at 1 µs, and reads 0.067 MHz and 0.018% (`signoff sim` of bench vco_start at ff, commit aced6cd). The cause of the slow tail at ff has not been traced.

## Tuning runs and loop bench within the CPU budget (review X1)

Each attempt is a signoff sim or an experiment deck at tt, schematic, named by its run folder under `build/`.

- Tuning runs:
  1. The staircase of 5.5 ns steps (a 0.5 ns ramp and a 5 ns window) after a 70 ns band change, from two start-up runs of 500 ns: 18.7 CPU-minutes at tt on a loaded machine, with frequencies 5 to 7 MHz below those of the 11 ns staircase it replaced (lock vtune 0.743 against 0.788 V, Kvco −111 against −117 MHz/V).
  2. Breakpoints that force 6.25 ps steps only through the windows, with 12.5 ps elsewhere, were rejected: each breakpoint cuts the next step to a tenth, so the windows took 4.4 times as many points as plain 6.25 ps steps.
  3. Band 3 read with 5.5 ns steps against 45 ns steps (`exp/lag`, `exp/lagn`): the fast staircase reads 4.6 to 10.6 MHz low. After each step the outer varactor section nodes sit 30 to 70 mV below their biases and bias_gen's outer taps, which take the charge of the large sections, recover over about 40 ns. Moving each window's frequency to the table's vtune along the band's slope, by the outer sections' mean offset from their settled biases, leaves it 2 to 5 MHz low. The rest follows the swing, which the amplitude loop takes 40 ns and more to settle after a step, and which moves the frequency by about 57 MHz/V (helper's run `v1_tt` in the band-change section above).
  4. One start-up run of 400 ns in band 4 for every band, 50 ns of settling after the band change, and the correction of attempt 3: 9.5 CPU-minutes at tt with every window steady (`signoff sim` of bench model's tuning runs at tt), but at ff the first windows of bands 0 to 3, which the run reaches by a change up from band 4, were not steady (`signoff_ff`), so the settling is back at 70 ns. Windows of 3 ns in place of 5 ns failed the steadiness check in band 0 at 0.35 V at ff, where the halves of so short a window right after a step differ by more than 2 MHz, so the windows stay at 5 ns.
- Loop bench:
  1. The start-up run of the whole deck took 7.8 CPU-minutes for 300 ns at 25 steps a VCO cycle (about 20 ms a step, against about 4 ms for the tuning runs' deck), and its tail was not steady there (`signoff/pll.sim.loop`, first run of this revision). The start-up moved to the tuning runs' deck. An earlier form of the bench had run it at 100 ps steps by mistake, because the settling run's COARSE_STEP shared its name.
  2. The whole deck restarted from the start-up's steady nodes with a 10 mV kick on the tank: the kick drove the swing to 0.94 V at 10 ns, and it was still creeping down at 0.81 V after 95 ns, so the trim read a frequency that was still moving, and each whole-deck trim took over 6 CPU-minutes for 101 ns. The trims moved to the clock deck (the oscillator with its loads, the reference path, the whole divider chain and the pump as the sampler's load, about 7 ms a step), which starts from the start-up's snapshot with uic once the operating point has completed the nodes it adds. The transistor run continues the last trim from its final tank peak in the same way, so it needs no lead-in.
  3. The first completion held the tank nodes at the snapshot's swing, and the coil, a short at DC, then carried 3.8 GA in the operating point, so the next step failed. The tank and coil nodes are now left free in the operating point and set only for the run.
  4. The transistor run first continued the trim with its coil current at zero, which uic gives an inductor: the core's DC current through the coil then restarted from nothing, and the first sample landed 22 to 32 ps from where the trim's phase put it. The coil's inductor now takes the snapshot's current as its initial condition, and the first sample lands within 1.5 ps of its aim at tt.
  5. With the correction judged beyond the trim's free drift, the ten transistor cycles met it at tt (ratio 0.57) and missed it at ff (0.17) and ss (−4.1, the error grew from 37 to 108 ps), while every reference period held one div32 edge in its dead zone (signoff sim of bench loop at each corner, commit 1075605). In the whole deck vtune carries about 34 mV peak to peak at the oscillator's rate through the varactor gates, which the trims' ideal vtune source does not, and at ss the whole deck's oscillator starts about 1.9 MHz above the trim's frequency (pending item loop_correction).
  6. The trims now hold vtune on the loop filter, as the whole deck does, in place of an ideal source: the correction ratio went to 0.84 at tt and 0.85 at ff, and the transistor run's gap to the model to 10% and 9%. At ss the run still moves away from the lock point (ratio −4.29): the swing falls from 0.93 to 0.81 V over the ten cycles and the oscillator speeds up by 1 MHz while vtune rises by 11 mV (signoff sim of bench loop at each corner, runs `fix_tt`, `fix_ss`, `fix_ff`).
  7. The cause at ss: the trims started from the band 4 start-up state switched straight to band 0, and the amplitude loop takes several hundred nanoseconds over that change at ss, so the trim and the ten-cycle run both sat inside its settling. Run on past the trim, the clock deck follows the whole deck's path within a few millivolts (swing 0.938 to 0.816 V against 0.947 to 0.823 V, tank level 0.906 to 0.930 V against 0.903 to 0.929 V), so it was not a load difference. A 200 ns run of the tuning deck now settles the chosen band at the first trim's vtune before the trims, which lead with 10 ns in place of 30: the ratio went to 0.62 at ss (run `ss_fix1`).
  8. The same, with the clock deck ending ib_cp in the disabled fll_cp as the whole deck does until fll_en rises, in place of a diode: 0.61 at ss, 0.97 at ff and 0.51 at tt, where the old bench gave 0.84 (runs `ss_fix2`, `ff_fix2`, `tt_fix2`, `tt_base`, signoff sim beside other runs). At tt the trim left 0.73 MHz, a free drift of 2.3 ps a cycle, and the transistor run corrected 15 ps beyond it where the model corrected 29 ps. model_agreement at ss went from 40.2% to 27.4%.
  9. The trims held to 0.5 MHz in place of 1.5 MHz, so that the free drift that the correction is judged beyond stays small: at tt the second trim left −0.06 MHz, a free drift of −0.18 ps a cycle, and the transistor run corrected 6.1 ps beyond it where the model corrected 21.4 ps, a ratio of 0.29 (signoff sim at tt beside other runs). With the earlier residual of 0.73 MHz the same bench had read 0.51, so at tt the whole deck runs about 0.5 MHz faster than the trimmed clock deck, and the check reads that offset as missing correction. Kept, because the tighter trim shows the offset instead of hiding it behind a residual, and the cause is open (pending item loop_correction).
  10. The helper pump armed from the start in both decks, with no pulses, in place of disabled in the clock deck and armed two references into the whole deck: tt unchanged at 0.29, but at ss and ff the ten cycles ran from 21.8 to −40.6 ps and from 14.7 to −37.3 ps, about four times the model's correction and 40 ps past the lock point (runs `armed_tt`, `armed_ss`, `armed_ff`, signoff sim, three benches at once). We did not find what drives that (pfd_dz starts from an operating point rather than from a run, which is one candidate), so it was not kept.
  11. The open whole deck, the ten-cycle run's deck and state with gm_pump and the helper pump held off, drifts by +1.56 ps a cycle at tt, where the fit over the trim's four samples gave −0.18 ps, and run on, the trimmed clock deck drifts the same way within 0.04 ps a cycle. So the transistor loop's gain was not short. Against its own open run it corrects 24.2 ps in ten cycles, where the model corrects 21.4 ps beyond its drift. The trimmed oscillator still creeps up by about 0.84 MHz over 135 ns. About 40% of that is vtune. It was pinned at c1's level at a tank peak, where its ripple at the oscillator's rate is at its low point, so its mean started 5.5 mV above c1 and discharged into c1. The rest comes from the amplitude loop and the node of a bank switch that is off, both still settling after the 200 ns band settle (helper's experiment decks on the CI run of commit f003b3c, with signoff's `.spiceinit`). An open companion run of the whole deck as the drift's reference gave 0.93 at tt, 0.75 at ss and 0.98 at ff, but costs about 4.5 CPU-minutes a corner (helper's branch, commit ef44fc7), so it was not kept.
  12. vtune now starts below c1 by its ripple's offset, which a 1 ns probe of the clock deck measures at the first trim (5.8 mV at tt, 1.7 mV at ss, 4.7 mV at ff), so its mean starts at c1, and the first trim is aimed from the settle run (CPU attempt 19). The correction ratio went to 0.64 at tt, 0.68 at ss and 1.13 at ff (runs `s3_tt`, `s3_ss`, `s3_ff`, signoff sim with other runs on the machine). The creep that remains speeds the oscillator up over the ten cycles, so the trim's drift is lower than the drift in the run and the check reads less correction than the loop gives.

## Track dead zone set by a ratio (reviews X5 and Y2)

Every figure here is schematic, from bench deadzone or the pfd_dz block bench, named by its commit.

- The ramp current of the first cut came from a self-biased cell in moderate inversion, proportional to absolute temperature over a poly resistor. The track dead zone read at least 800 ps at ss, 1.71 V, −40 °C and 244 ps at ff, 1.71 V, 110 °C. The ramps now take Cs·Vtrip·f_ref from a switched MIM clocked by ref, with Vtrip the trip point of a replica of the ramps' detecting inverter, and the self-biased cell only biases the amplifier.
- On the first helper pump the new ramp read up 352 ps and dn 267 ps at tt on the pump's charge (commit 6cbdcd6), because the pump lost up to 89 ps of the up pulse. With the dump paths held at the output voltage both sides matched but came out high, and the ramp MIM was resized twice to centre tt near 393 and 400 ps (commit 8f4f96a).
- The block bench read 9629 ps for an 800 ps spacing at tt, because the PFD started from its operating point with DN set and paired the wrong edges. The bench now starts both outputs low. A tri-state PFD can start that way in the loop too, where the frequency pull has to clear it; no loop run has shown that yet.
- The reference takes about 800 ns to settle within 1 mV at ss, 1.71 V, −40 °C, so bench deadzone and the model's pfd run measure after 1 µs. That doubled the model's pfd run to about 100 CPU-seconds at tt.

## Helper pump dump paths, gear match and gear switch (review X6)

Every figure here is a schematic run of the block benches `benches/blocks/fll_cp.spice` and `benches/blocks/loop_filter.spice` through `benches/crossings.py`, named by its run folder under `build/crossings/`. Pulse loss is the width at which the line through the charge of the 400 and 600 ps pulses meets zero charge, and the shortest pulse is the first width whose charge reaches that of 10 ps at the full current. A negative loss is extra charge.

- Before the change (run `before_pulse`, circuits of commit 255bddd) the unit up pulse lost 226, 52 and 24 ps at 0.35, 0.9 and 1.45 V at tt, and the unit dn pulse lost 349 ps at 1.45 V. Pulses under 82 to 103 ps gave no charge at mid-window.
- Attempt 1. The unit sources dump into a node that a follower holds at vtune (and one at c1), built of an lvt nfet pair and an lvt pfet pair with tied outputs. With standard pfet mirror loads the nfet pair's drain had no headroom above about 1.3 V, so the dump node stayed at 1.32 V with vtune at 1.45 V, and the dn pulse still lost 163 ps there (run `a1`).
- Attempt 2. lvt mirror loads let the follower track within 5 mV at 0.9 V, 16 to 30 mV at 0.35 V and vdd − 0.35 V and 32 to 65 mV at 0.15 V and vdd − 0.15 V at the five crossings (operating points of the decks of run `final`). The dn pulse then gained 50 to 67 ps at 0.35 and 0.9 V, because its dump switch opened before the output switch closed and the source's drain rose in the gap (run `a2`).
- Attempt 3. The dump switches of the unit sources follow dn_b through one more inverter, so that the output switch closes first. At mid-window the up pulse loses 6 to 11 ps and the dn pulse −9 to +1 ps at tt, ss, 1.71 V, −40 °C and ff, 1.71 V, 110 °C (run `a3`, commit 9df448a). The window ends then gained charge: −46 ps for up at 0.35 V and −99 ps for dn at 1.45 V at tt, from the output switch's channel charge, which at the closing edge goes into vtune because the drain node floats until the dump switch closes.
- Attempt 4, not kept. Skewed inverters that close the dump switch before the output switch opens at both edges raised the mid-window up loss to 19 ps at ss, 1.71 V, −40 °C, the shortest pulse to 74 ps and left the dn gain at 1.45 V at −108 ps (run `s2`).
- Attempt 5. The unit switches at the least width that passes 10 µA (0.42 µm nfets, 1.75 µm pfets) halve that channel charge. At the five crossings the unit up pulse loses −9 to +9 ps at 0.35 V, 9 to 19 ps at 0.9 V and 10 to 21 ps at 1.45 V, and the unit dn pulse −3 to +13 ps at 0.35 and 0.9 V and −42 to +1 ps at 1.45 V (run `final`, commit 860628c). The window ends still carry up to 42 ps of extra dn charge at tt and ff, 1.71 V, 110 °C (open).
- Input inverters of twice the minimum width let pulses of 52 to 64 ps give charge at mid-window at every crossing, against 72 to 103 ps before (run `final`).
- The gear sources and sinks still dump at the rails. A follower for them would have to take their whole 640 and 150 µA during every pulse. In the gear, which runs only in acquire, the up pulse loses −41 to −7 ps and the dn pulse −4 to +7 ps at mid-window, but at 0.35 V the up pulse loses 62 to 145 ps and at 1.45 V the dn pulse 34 to 64 ps (run `final`, open). 1 pF on each gear diode cut the up loss at 0.35 V to 17 to 67 ps but made the mid-window up gain 31 to 55 ps, which would offset the phase at which acquire ends, so it was not kept (run `k1`).
- Gear mismatch at ss, 1.71 V, −40 °C. The kit sets a device's threshold and model bin from its total width, so the multi-finger gear sinks carried 30% more current a finger than the single-finger diode at ss, 1.71 V, −40 °C and 15% more at tt, while the gear sources carried 13% and 7% less. The trim at tt could not hold at the cold crossing, where up and dn differed by 15% at 0.9 V and 18% at the window top (run `before`). The gear current now crosses to the multi-finger devices through eight copies of each unit diode (80 µA) into a multi-finger gear diode with the gear devices' fingers, and the gear sources were trimmed by two fingers. Up and dn now match within −1.1 to +0.4% at 0.9 V and −3.3 to −6.7% at the window top at the five crossings (run `final`).
- Gear switch of loop_filter. At ss, 1.71 V, −40 °C the standard transmission gate was 5.1 kΩ at 0.9 V (nfet 5.6 kΩ, pfet 61 kΩ), against 268 Ω at tt, so the zero moved up only 2.63 times. An lvt gate of the same widths is 291 Ω there and 87 Ω at tt, and the zero moves up 3.84 to 3.94 times at 0.9 V and 3.88 to 3.98 times at both window ends at every crossing (runs `before`, `lf_v1`, commit ab4387c). Twice the width gave 3.89 at ss, 1.71 V, −40 °C but raised the leakage of vtune at 0.35 V at ff, 1.71 V, 110 °C from 95 to 143 pA, so it was not kept (run `lf_v2`). The lvt gate raised that leakage from 62 to 95 pA, which the pump's 16 nA for each ps of error turns into 0.006 ps.

## Static phase error under mismatch (bench sampler)

Bench sampler reads the static error as the time from the sampler's fitted tracking delay to the lock point, where the pump's net charge over a reference period is zero, at both ends of the control window. The figures are schematic, from `signoff sim` of bench sampler with ten mismatch samples at each corner, at commits 560f465 and 784cb86 of this branch, which read the same.

- First form: the phase sweep ran at both window ends, two cycles a phase, and the pump's zero-charge level came from the held samples nearest zero. Nominal tt read 2.0 ps. It was not kept, because the pump's charge in the second cycle after a held-sample step of 0.48 V was still up to 0.35 fC off its settled value, and the two samples nearest zero put the zero-charge level at −41 mV where four settled cycles put it at −12 mV (experiment runs at tt, four cycles a phase).
- Kept form: the sweep runs at the low end only, and the zero-charge level comes from two steady dwells of the tank at ±60 mV differential, three cycles each, at each end. The worst sample reads 11.14 ps at tt (1 of 10 over 10 ps), 11.59 ps at ss (3 of 10) and 11.46 ps at ff (2 of 10). Nominal reads 3.01, 4.96 and 2.01 ps.
- The line through the two dwells was checked on tt sample 9 by dwells at ±176 mV, which bracket that sample's zero-charge level. The level came out at −167.9 mV against −171.4 mV from the ±60 mV dwells, and the error at 10.91 ps against 11.14 ps (the bench's own deck and analysis run outside signoff with signoff's header, netlist and `.spiceinit` of that sample, which reproduce its 11.14 ps exactly).

Nearly all of the error is the pump's own offset. Its zero-charge level has a sigma of 93 mV at tt, 74 to 83 mV at ss and 102 to 103 mV at ff over the ten samples (each window end on its own), which is about 74 nA of output offset at 0.8 µS against the 1 µA legs, while the sampler's pedestal spreads by 0.4 to 0.8 mV. The mirrors of gm_pump would need about four times their area to halve it. That is a change to gm_pump, which was not tried here, so static_phase_error stays unmet.

## Dummy switches on the sampler (review X4)

The sampler now carries shorted half-size dummies (nfet_03v3_nvt, 2 by 0.5 µm) on both hold nodes, driven by samp_b, a new output of ref_buf two stages behind the NAND that makes samp. samp_b rises 43 to 60 ps after samp falls at tt and the four crossings, so the dummies take their charge from the isolated hold nodes. The block runs of benches model and loop hold the tank stand-in and the pump's held inputs at the tank's DC level, read from each bench's own start-up run (mean of (p + n)/2 over the steady tail). Every figure below is schematic unless it says model.

- Held common mode. With the tank stand-in at 0.96 V the held common mode runs 0.93 to 1.01 V at tt, and the lowest source of the pump's inputs is 117 mV (detector block bench, crossings run `dummies` on the circuits of commit 456823a). Bench model reads 0.93 to 1.02 V against a tank level of 0.953 V at tt, 0.82 to 0.91 V against 0.865 V at ss and 1.03 to 1.12 V against 1.039 V at ff (signoff sim, commit 456823a).
- Held slope and degeneration. The dummies take out the switches' signal-dependent charge, which had lifted the held slope, so the held slope times the pump's gm fell by 12% at tt, 10% at ss and 6% at ff (blockparams' detector and pump runs on the kit's corner models, at the tank levels of bench vco_start). Rdeg went from 326 to 282 µm, and Rgear from 82.2 to 71.2 µm with it. In the model the bandwidth is then 2.81 to 3.24 MHz with 0.97 dB of peaking at tt, 2.65 to 3.28 MHz and 0.83 dB at ss, and 2.98 to 3.33 MHz and 1.14 dB at ff (bench model, signoff sim at commit 456823a for tt and ss and 3af92a3 for ff, with the same circuits). With the pump's gm read after eight cycles (commit 6847f32) it is 2.72 to 3.14 MHz and 0.99 dB at tt, 2.52 to 3.12 MHz and 0.86 dB at ss, and 2.95 to 3.30 MHz and 1.15 dB at ff, every bandwidth and peaking row met.
- Lock point of the loop bench. The hold keeps 0.79 to 0.89 of the swing, where the trim's estimate took the tracking gain as the held amplitude. The lock point that the trim's samples gave through the arcsine came out 24 ps off at tt and ff, where those samples sit near the tank's peak, so the settling runs started 79 ps from lock, drifted 0.98 ps at tt and 1.36 ps over their last 30 cycles at ff, and bench loop failed at ff (signoff sim, commit 3af92a3). The expected lock point now comes from the detector run's held-sample zero. It lies 3.5 ps from the lock point that the settling run finds at tt, 2.5 ps at ff and 7.5 ps at ss, and the drift is 0.06, 0.13 and 0.19 ps (signoff sim, commit 1934e42).
- Tracking gain at ff_hot. The dummies' junctions and overlap add about 2 to 3 fF to each hold node, and the tracking gain at ff_hot fell from 0.954 to 0.940, under the crossings check of 0.95 (crossings run `dummies`). Hold capacitors of 2.0 by 2.0 µm in place of 2.3 by 2.3 µm bring it to 0.952 (the AC part of the detector deck alone, at ff_hot). That moves the held slope and the bandwidth again, so it was not taken (open).
- Tank level at ss_cold. The detector block bench holds its tank stand-in at 0.96 V at every crossing. Run by hand at the tank levels that the vco_startup bench gave at ss_cold (0.81 V in crossings run `fourth`, 0.72 V in run `x7`), the held common mode runs 0.78 to 0.87 V and 0.71 to 0.79 V, and the lowest pump input source falls to 20 and 12 mV at the largest held samples, so the low-side tail still leaves saturation there (open).

Attempts at the open rows:

- model_agreement (bench loop, ss). The dummies, the tank levels and the re-centred degeneration: 23.6% at ss with the lock point from the trim (commit 3af92a3), and 25.4% at ss, 13.4% at tt and 13.2% at ff with the lock point from the detector run (commit 1934e42, signoff sim at each corner). The probe of the ten-cycle transistor run at ss (commit 1934e42) reads a held common mode of 0.905 V in every window against a tank level of 0.931 V at the lock band, and the pump's lower input source at 177 to 180 mV, so the tail stays saturated. In the first three windows the held sample is 403, 414 and 419 mV, and the model's sine of the detector run's slope gives about 416 mV at the same 34 ps, so the detectors agree. The charge into the filter (C2 with the varactors times the change of vtune, plus C1 times the change of c1, both averaged over a VCO cycle) is 4.4, 2.2 and 2.4 fC, where the model gives 3.0, 3.0 and 3.0 fC. The pump's input sources differ by 319 to 331 mV in the loop, as they do for a 0.4 V held step from ideal sources (305 to 320 mV), so the pump itself sees what the block runs give it. The filter charge carries about 10% of error, because the varactors put 0.45 pF on vtune at 1.158 V and 0.36 pF at mid-window, where the block run measures them. The first window carries the pump's enable transient on top of its charge. The pump run then read its gm after eight cycles at each polarity in place of three, past the second window's overshoot (0.683 in place of 0.717 µS at ss): 20.02% at ss, 10.8% at tt and 11.9% at ff (commit 6847f32, signoff sim at each corner). The row still misses at ss, by 0.02%. A next attempt would measure the varactor load on vtune at the lock point's vtune in place of mid-window, and find where the pump's charge in the loop falls short of the ideal-source step deck's, which the filter estimate above cannot settle within its 10%.
- loop_correction (bench loop, ss). It fell from 0.69 to 0.49 at ss, under its 0.5, while tt read 0.62 and ff 1.14 (commit 1934e42). The transistor run corrected 10.3 ps beyond a free drift of 0.82 ps a cycle where the model corrected 21.2 ps. The probe above gives the same picture: after its first window the transistor pump moves about three quarters of the model's charge. With the pump's gm read after eight cycles the model corrects 20.4 ps, and the row reads 0.51 at ss, 0.62 at tt and 1.14 at ff (commit 6847f32), which meets it with little margin at ss.
- gm_pump_gear_gain. In the detector block bench the gear raises the fitted gain 15.9 times at tt and 11.0 times at ss_cold, and the gain at the zero crossing 17.7 and 12.0 times (crossings run `dummies`). At ss_cold with the tank at 0.81 V it is 9.8 and 11.8 times. The pump's current saturates over the ±0.45 V of the fit at ss_cold, so no small change was found (open).
- gm_pump_settling. For a 0.6 V held step from ideal sources at the tank level, the first window carries 5.9% less and the second 14.9% more than the fifth at tt, and 14.8% less and 16.0% more at ss (step deck on ref_buf, bias_gen and gm_pump, kit corner models, commit 1934e42). The 326 µm degeneration read +4.4% and +19.0% at tt and −5.0% and +23.1% at ss in the same deck. The fifth window is still falling at ss, so the pump has a tail of several reference periods (open).
- Sample pulse width. samp_width_ps reads 248, 401, 189, 287 and 225 ps at tt, ss_cold, ff_hot, ss_rescap_low and ff_rescap_high (crossings run `dummies`), against 248, 400, 189, 286 and 225 ps before the dummies. The spread from ff_hot to ss_cold is a factor of 2.1, so no change of the MIM loads brings ss_cold to 250 ps without taking ff_hot to about 120 ps, and the delay line was left as it is. The detector block bench estimates the spur at −47.3, −42.3, −50.8, −46.7 and −47.6 dBc.

- Merged with the ratio-set dead zone and fll_cp's followed dump paths, the clean-clone run at commit 352561d read model_agreement 20.59% at tt, 31.07% at ss and 19.45% at ff, with the model's records unchanged and the transistor records slower in their first 200 ns. The settling run arms the helper pump two reference cycles in, and fll_cp's dump followers, whose tails take their bias from ib_cp only while en is high, then put 2.85 fC into vtune and 2.85 fC into c1 as they turn on (block run of fll_cp alone at tt, against under 0.01 fC for the first cut). vtune sits 1.7 mV lower than in the run at commit 6847f32 one cycle after the arming. In the product fll_en rises once at the start of acquire, long before track, so the kick belongs to the bench's arming.
- Arming the helper pump from the operating point, with the PFD's output latches preset low, was tried at tt and ss. vtune rose by about 70 mV over the first 10 ns, at about one unit source's current, before the first reference edge, and the settling runs drifted 2.3 and 1.6 ps over their last 30 cycles, over the bench's 1 ps. Not kept, and the cause was not found before this revision's CI.

## Offset of the gm pump under mismatch (row static_phase_error)

We tried to lower gm_pump's offset current by sizing its current sources and mirrors, with its structure, ports, leg currents, Rdeg and Rgear kept. Every sizing that cut the offset by a useful amount also slowed the pump's response to a held-input step. The largest read worse in bench sampler than the circuit it replaced, and the one sizing that kept the settling lowered the worst sample by only about 1 ps while it moved the pump's gain at ss by 8%. circuits/gm_pump.spice is therefore unchanged, and static_phase_error stays unmet.

The circuit as it stands reads as follows (schematic, `signoff sim` of bench sampler with ten samples, tt at commit c056516 and ss and ff at commit 70a2a86, whose gm_pump differs only in a comment; runs `base_tt`, `base_ss`, `base_ff`).

| Corner | Worst of 10 | Samples over 10 ps | Nominal | Sigma of the zero-charge level | spur_dbc (nominal) |
|---|---|---|---|---|---|
| tt | 20.39 ps | 3 | 3.58 ps | 97 mV | −48.96 dBc |
| ss | 21.72 ps | 3 | 5.53 ps | 83 mV | −45.98 dBc |
| ff | 21.75 ps | 3 | 2.55 ps | 115 mV | −51.20 dBc |

The nominal error comes from the high end of the control window (zero-charge level 50 mV at tt, 70 mV at ss), while the pump's DC offset there is only about 6 mV, so it is a transient effect of the window's switching rather than the output resistance.

### Where the offset comes from

The kit's mismatch model draws each device's threshold with a sigma of A/sqrt(WL), where A is 3.36 mV·µm for nfet_01v8, 5.46 for nfet_01v8_lvt and 5.86 for pfet_01v8. With the operating point at tt (held inputs at 0.9 V, 0.84 µA a leg), each pair adds to the output:

| Pair | W/L (µm) | gm/I | Sigma of the output current |
|---|---|---|---|
| XMtail1, XMtail2 | 4/2 | 20.5 /V | 30 nA |
| XMp1, XMp5 | 6/1 | 16.4 /V | 47 nA |
| XMp2, XMp3 | 6/1 | 16.4 /V | 47 nA |
| XMn4, XMn6 | 3/1 | 20.7 /V | 54 nA |
| XMin1, XMin2 (input-referred 5.5 mV) | 2/1 | | 5 nA |

The sum is 90 nA, or 106 mV of held sample at 0.85 µS. A DC run of the pump alone over 30 fixed seeds gives 80 mV, and bench sampler 83 to 115 mV. Enlarging one group at a time in that DC run puts about 57 mV on the PMOS mirrors, 44 mV on the NMOS mirror and 30 mV on the rest.

### Attempts

The DC figures below come from an experiment deck of the pump alone (ideal 5 µA bias, held inputs at 0.9 V, output held at 0.9 V, seeds 1 to 30 of the kit's mismatch model at tt), which reads the offset as the output current over the small-signal gm. The settling figures come from a step deck (ideal held inputs stepped by 0.3 and 0.6 V differential in the normal gear and by 0.1 V in the gear, the window open 9.3 ns in each 10 ns, output held at 0.9 V), which gives the charge of each window after the step over that of the sixth. Neither deck is committed. The circuit as it stands gives a DC sigma of 80.4 mV and a gm of 0.880 µS, and its first window carries 1.08 and 0.92 of the settled charge at tt for the two steps, 1.18 and 0.99 at ss, and 0.91 in the gear, with the second window at 1.10 to 1.25.

1. Every source and mirror four to six times longer: tails 16/4 (bias diode 80/4, gear tails, cascode bias and gear bias 48/4), PMOS 6/4, NMOS 2/6. The DC sigma fell to 32.2 mV with gm at 0.868 µS, but the first window carried only 0.28 and 0.21 of the settled charge at tt, 0.35 and 0.23 at ss and 0.11 in the gear, and the charge was still moving after five windows. In bench sampler at tt the worst sample read 21.86 ps with a nominal 8.43 ps and pump_gm_us 0.711 against 0.848, because the dwells of three cycles no longer see a settled pump. At ss the nominal run and 6 of 10 samples failed with the zero-charge level beyond the held swing (runs `t16_tt`, `t16_ss`, on a copy of the circuit that was not committed). The same mirrors with tails of 8/8 gave 34.1 mV, but the tails then carried 0.97 µA in place of 0.84 µA and gm fell 5% to 0.834 µS, because the longer tails' output resistance (17 MΩ against 8 MΩ) no longer shunts the degeneration halves.
2. Half as far: PMOS 4/2, NMOS 2/3 and tails 8/4 gave 62.1 mV, with the first window at 0.90 and 0.65 at tt, 0.96 and 0.68 at ss and 0.63 in the gear, and the second at 1.16 to 1.41. PMOS 3/3 and NMOS 1/4 with the same tails gave 44.9 mV, with the first window at 0.57 and 0.33 at tt and 0.26 in the gear. Tails, PMOS 6/2 and NMOS 3/2 together gave 61.0 mV, with the first window at 0.77 and 0.59 at tt and 0.67 in the gear.
3. One group at a time. PMOS 6/2 alone gave 64.1 mV, with the first window at 0.61 and 0.51 at tt and 0.67 in the gear, so the PMOS diode node sets the pump's speed. Tails 8/4 alone left the sigma where it was (89.8 mV) and raised the first window to 1.54 and 1.20 at tt and 1.69 and 1.30 at ss. NMOS 2/2 alone kept the settling of the present circuit (first window 0.98 and 0.83 at tt, 1.07 and 0.89 at ss, 0.86 in the gear, second window 1.13 to 1.22) and gave 73.8 mV, which is within the spread of a 30-sample estimate (about ±13%). In bench sampler it read 19.42 ps worst at tt (nominal 3.65 ps) and 20.50 ps at ss (nominal 5.56 ps), against 20.39 and 21.72 ps, but pump_gm_us at ss rose from 0.681 to 0.733 µS, so it was not kept either (runs `n22_tt`, `n22_ss`, on a copy of the circuit that was not committed).

### Why sizing alone cannot close it

At a fixed leg current I, a mirror node with capacitance proportional to WL settles with τ = k·WL·Cox/gm, and its current mismatch is gm·A/sqrt(WL). Eliminating WL gives an offset current of A·sqrt(k·Cox·gm/τ), so at a fixed time constant only a lower mirror gm lowers it. At 1 µA that means a lower gm/I, and the headroom allows little of it. At ss, 1.71 V, −40 °C with the held inputs at 1.05 V the input devices' drains sit only 0.16 V above their sources against a saturation voltage of 0.06 V, and at 0.75 V the tails keep 0.15 V against 0.06 V (operating point of the pump alone), so the PMOS mirror's gate drive and the tails' overdrive can grow by about 0.1 V at most. The output cascodes must also stay saturated at both ends of the control window at four times the current in the gear. That is worth a factor of about 1.2 to 1.3, where the row needs about 3. Longer devices at the present gm/I buy the factor only with a pump that needs three or more windows to settle, which the loop's first cycles and bench sampler's three-cycle dwells do not allow. The way forward is a change of the pump's architecture or current plan (a lower mirror gm at the same Rdeg, or an offset-cancelling pump), which was not tried here.

### A sample whose pump does not follow its input

In the clean-clone runs at commit 918758d, mismatch sample 7 of bench sampler at ss gave no figure, and the row static_phase_error reports the error beside its pending entry. The pump's charge a reference period is 104.5 fC with its output held at 0.35 V and 77.0 fC at vdd − 0.35 V, and it moves by under 0.1 fC between held inputs of −72 and +41 mV, about a tenth of the nominal gain. Its zero-charge level then lies beyond the held swing of 0.60 V, and the bench stops, as it must. The same sample number gave a figure at commit 2bb2442 and none at commit f82e0f5, which split the filter's resistor into eight segments and shortened Rgear (signoff sim of bench sampler at ss with seven samples, at both commits). Gear is low in that bench, so Rgear is isolated by its switches. We have not traced whether the draw of the kit's mismatch model moved with the new devices or the pump itself failed, and the sample stays listed under static_phase_error.

## Folded gm_pump (row static_phase_error)

gm_pump is now a folded cascode. The input drains go into the sources of the PMOS cascodes, which static fold sources of 2.1 µA feed, so the PMOS diode loads and both PMOS mirrors are gone from the signal path. Side 1 reaches out through the only signal mirror, an NMOS mirror with 64 kΩ source resistors that the gear shorts, and side 2 reaches out directly. The fold sources and the tails never carry signal, so they are long for matching. Rgear's island is held at vss out of gear, the NMOS degeneration nodes carry a reverse-biased junction clamp against the resistor's false root, and an 80 fF MIM across Rgear is a lead that makes up for the mirror delay in gear.

The figures are schematic, from experiment decks of the pump alone that were not committed: a DC deck (ideal 5 µA bias, held inputs at 0.9 V, out at 0.9 V, seeds 1 to 30 of the kit's mismatch model at tt, offset as output current over gm), the step deck of the section above with eight settled cycles before each step, and blockparams' pump deck on kit corner headers (tank level 0.953, 0.865 and 1.039 V), all at commit 2df0e8a against the pump of commit 00f4f9d.

| Figure | Before | Now |
|---|---|---|
| DC offset sigma, tt, 30 seeds | 88.1 mV | 40.6 mV |
| gm, pump deck, tt / ss / ff | 0.887 / 0.732 / 1.090 µS | 0.893 / 0.744 / 1.095 µS |
| Gear ratio, tt / ss / ff | 28.0 / 26.0 / 29.7 | 28.7 / 26.1 / 30.9 |
| First window in gear, 0.1 V, tt / ss / ff | 0.84 / 0.80 / 0.87 | 1.02 / 1.02 / 1.02 |
| First window, 0.3 V, + and −, tt | 0.99 / 1.03 | 1.17 / 1.09 |
| First window, 0.6 V, + and −, tt | 0.86 / 0.94 | 1.25 / 0.96 |
| First window, 0.3 V, + and −, ss | 0.91 / 0.95 | 1.26 / 0.97 |
| First window, 0.6 V, + and −, ss | 0.79 / 0.82 | 1.18 / 0.69 |
| First window, 0.6 V, + and −, ff | 0.89 / 0.93 | 1.11 / 1.08 |
| Output resistance, normal / gear, 110 °C (gm_pump_rout at tt) | | 20.3 / 1.79 MΩ |

Every operating point of these runs, and those with en, gate and the bias low, lies within the rails.

Attempts on the way:

1. lvt PMOS loads with source resistors, keeping the structure. The lvt diode is 0.5 V lower than the standard one, so 0.2 to 0.4 V of degeneration fits at the input drains, and the DC sigma fell to 45 to 51 mV. It was not kept. The lvt threshold sigma is 1.86 times the standard one, the output leg allows only about 0.12 V of degeneration within 0.35 V of vdd, and the degenerated cascode bias could not take back the charge of the switched cascode gates, so pbc climbed every window and gm fell to 0.005 µS.
2. Folded cascode with resistor-degenerated fold sources. Newton found a false root with the fold sources' resistors at −68 kV in the step deck, so the fold sources are long devices without resistors.
3. Folded cascode with smaller NMOS mirrors and no degeneration settled best (first window 0.95 to 1.01 at tt) but gave 66 mV. The NMOS mirror's degeneration slows side 1, because its gate node's capacitance other than Cgs is charged through gm/(1 + gm R). NMOS 3 by 1 µm with 30 µm of resistor is the compromise, and larger tails add the drain capacitance that lifts the first window.

In bench sampler at tt (commit 0cb0844) mismatch samples 1 and 2 gave no figure, because the initial transient solution put sdeg at 1.25e15 V and s1 and s2 at −0.84 V, so the pump did not follow its input. The midpoint of Rdeg now carries the same junction clamp, and sample 1's own deck with the clamped pump starts with every node within the rails.

With the clamp, bench sampler at tt gives a figure for every sample (signoff sim, schematic, commit c1e1615). The worst of ten reads 12.23 ps with 2 of 10 over 10 ps, against 14.6 to 16.4 ps before, and the nominal run reads 4.52 ps, −48.59 dBc of spur and a pump_gm_us of 0.850. The zero-charge level spreads by 65 mV sigma at the low window end and 71 mV at the high end, against 93 mV before. The bench's zero-charge sigma is larger than the DC deck's 40.6 mV, because the dwells see the window's switching as well as the DC offset. ss and ff were not run for this revision.

Still open: the offset is 40.6 mV against the 35 mV aimed at, the NMOS mirror being the largest term (about 25 mV) and the tails the next. In the normal gear the first window after a positive step carries 9 to 26% more than the settled charge at tt and ss, and 31% less after a negative 0.6 V step at ss, where the low-side source slews on the tail current alone. The second window at ss is 1.2 to 1.4. The crossings run, the block deck of the pump and the gear's linear range were not done for this revision.

## Top end at ss (review X13)

The top end at ss had 7 MHz above tune_high (3.287 GHz), so the bank was widened at the top by a smaller fixed MIM and larger bank sections, which hold the bottom at ff. Each sizing was first tried on an AC run of the bank alone, whose change in differential capacitance at every code moved the last tuning tables, and the prediction came within 3 MHz of the tuning runs at ss and ff. The figures below are from bench model's tuning runs (`characterise.py model --tuning-only` on signoff's corner header), schematic.

- The first sizing (fixed MIM 19.22 µm, bank unit 7.85 µm, switches 6% wider, commit dd89492) gave 2.773 to 3.323 GHz at ss with 27.4% overlap, but the tuning runs failed at ff. Band 0's first window after the step from 1.89 to 1.54 V spread its cycle swings by 3.26% about their mean, against 3%. In band 0 at ff the swing leaves regulation below the top of the window (0.80 V at 1.89 V, 0.90 V at 1.24 V), so after each step it climbs by about 7% across the window while the amplitude integrator stays put.
- The ramp does not come from the bank's switches. The off-switch nodes clamp at about −0.28 V on the negative half-cycles and self-bias, but with 50 kΩ resistors holding them at the tank level the spread was still 2.98%. Over eleven sizings that put band 0 at 3.525 to 3.548 GHz at 1.54 V, the spread ran from 2.5 to 3.3% with no clear order, and the old bank read 2.61% on the same deck (experiment deck of the band-0 run at ff, ending after that window, not committed).
- A second sizing (fixed MIM 19.3 µm, bank unit 7.9 µm, switches 3% wider, commit b364083) passed at ff with that window at 2.87%, but its larger step left the overlap at tt at 39.5% (2.910 to 3.505 GHz), short of the 40% that the tuning plan aims at, and the top end at ss at 3.316 GHz.
- The kept sizing (fixed MIM 19.24 µm, bank unit 7.86 µm, switches 3% wider) passes at ff with that window at 2.85%. This check sits at its limit for any bank that lifts the top end at ss by 1%. It will move with the core's amplitude loop, so the tuning runs at ff must be repeated after every change to the core.

The core's wider class-B pair then added about 28 fF across p and n, so the fixed MIM was cut to take it back. At 18.87 µm the tuning runs gave 2.780 to 3.340 GHz at ss and 3.099 to 3.759 GHz at ff (commit 2988662 with that MIM, the first bias_gen), which left the bottom at ff only 0.7% under tune_low against 1.1% before. At 19.0 µm they give 2.772 to 3.324 GHz at ss and 3.087 to 3.740 GHz at ff, 1.3% and 1.1% inside the two ends (commit c5b4925). The core's tail then went to 1.2 mA, which lifted the bottom at ff to 3.093 GHz (bench model at ff, commit a0023ab), so the fixed MIM is now 19.06 µm: 2.769 to 3.321 GHz at ss and 3.088 to 3.732 GHz at ff, 1.2% and 1.0% inside the two ends (tuning runs of bench model at ss and ff, commit d661558).

## Varactor biases on a current (review X8)

The tap string of vvar0 to vvar3 now runs on a copy of the reference current in place of a divider across vdd. Block figures come from the bias_gen block deck with the headers of `benches/crossings.py` (schematic). The first four attempts below ran without signoff's start-up file and the rest with it. The supply sensitivity comes from the deck's third copy, 50 mV above the first.

- A single pfet_01v8_lvt copy off pgate (w=3.2, l=2) into the top of the string. pgate sits 0.78 V below vdd, so the copy saturates near 0.3 V, and the top tap (1.44 V at tt) leaves it 0.36 V. The top tap still moved 0.44 V/V between 1.7 and 1.8 V, and vvar3 350 mV/V against 681 mV/V for the divider (tt).
- A copy off ref through an nfet into a wide pmos pair. ref moves only 1.7 mV from 1.7 to 1.8 V, but the nfet's slope turned that into 3% of string current, so the copy is now taken off pgate and folded through an nfet pair.
- The fold with every device 8 µm long and an 80/8 µm pmos pair: vvar3 99 mV/V at tt, but the gate capacitance at 4 µA slowed the start of the bias currents from 29 to 84 ns and the taps' settling to 1.2 µs.
- A string at 16 µA with resistors four times as wide: the larger copy on pgate slowed the start of the bias currents to 88 ns and the taps' settling to 290 ns at tt.
- The kept fold (4 µm long devices, a 40/4 µm pair and a pull-down on the pair's gate while the top tap is low) was first sized in the block deck without signoff's start-up file. Under the kit's HSPICE-compatible mode (`ngbehavior=hsa`), which signoff sets, the same sizes put vvar3 37 mV and vvar0 9 mV below the divider's at tt, while the divider moved by under 6 mV between the two modes. Bench model's tuning runs then read lock vtune at 0.770 V against 0.796 V and Kvco −118.9 against −113.1 MHz/V at tt (signoff sim, commit 479434a). The copy is now two fingers sized in that mode. `benches/crossings.py` and the plain block decks run without the start-up file, and in that mode the folded copy at ss, 1.71 V, −40 °C put the top tap at 1.535 V and left its source only 0.175 V.
- A pull-down on the pair's gate 4 µm long lifted the outputs past their level at enable, and their sinks' drains kicked ref, so the bias currents took 54 ns to start at ff and 79 ns at ff_hot. At 8 µm long they take 34 and 47 ns.
- The block deck's supply copy was first held enabled from the operating point. At ss_rescap_low at 1.85 V that copy sat in the reference's zero-current state for the whole run (about 5 µA of supply), with the divider as well as with the new string, so the copy now ramps and enables like the first one. The reference's start-up has not been checked from an operating point with en already high at the other corners.

With the wider class-B pair and the bank trimmed for it, bench model's tuning runs at ff failed their steadiness check in band 2 at 0.35 V: the two halves of that window differed by 2.03 MHz after the section offsets' correction, against 2 MHz (bench model's tuning runs through `signoff sim` at ff, schematic, commit 6519466 with the fixed MIM at 19.0 µm). vvar0 sagged from 36 to 4 mV and vvar3 from 668 to 647 mV over the staircase. Each falling vtune step draws about 16 µA from each outer output through the section feeds, and the followers at 10 µA lifted their Vgs by about 30 mV to carry it, which the correction by the section nodes' offset follows only in part. The followers and their sinks now run at 20 µA with twice the width, so their Vgs is the same and their output resistance half. The three corners then pass, with pushing of 23.5, 33.1 and 15.5 MHz/V at tt, ss and ff (the same runs at each corner, commit c5b4925).

## Relock from every lock point (reviews X10, Y3 and Y4)

The search's choice region is now derived once, from the error of its counts, and every lock range uses it: the bandwidth and peaking cases, the lock-range Kvco spread and the relock cases. A count differs from f / 6.25 MHz by at most one, so each boundary between two bands lies within one count of the mid-point of their mid-window frequencies. Outside bands 0 and 7 the region ends where a die would stop meeting the coverage rows. Bench model relocks from four shares of the region of every band that holds 3.2 GHz, edges included, and from the lock point whose step ends exactly at the window's end, over eight divider offsets, with the band forced through CONTROL.

- The region's edges were not the worst lock points. The worst is a step that ends at the end of the control window. The gear's acquisition then carries vtune 0.25 to 0.35 V past the window's end, where the tuning flattens (−50 against −99 MHz/V above 1.45 V in band 3 at tt), and at ff onto the rail.
- With band 7's outer edge at the band's reach within the window, its lock point sat at 1.45 V at tt and read 1.38 MHz of bandwidth (model on the parameter sets of the clean-clone run at commit 8797b9d), because the table's slope changes from −79.6 to −38.7 MHz/V there and the 1 ps phase step straddles the kink. That edge now comes from the coverage rows, which put band 7's lock points at 0.53 to 0.68 V at tt.

Attempts at settle_step (model, worst over lock points, steps and divider offsets):

1. Every lock point of the region with no realignment: 1.429 µs at tt (band 3 with its table's 3.1792 GHz at 3.2 GHz, 1.136 V, −1% step ending at 1.45 V, 78 ps offset), 1.076 µs at ss and 1.258 µs at ff, four offsets a case. vtune reached the rail in the worst run at every corner. These runs used the parameter sets of the clean-clone run at commit 8797b9d.
2. div32 restarted from the reference edge when acquire starts, with its next edge at the first VCO edge after the next reference edge less the divider delay: 1.066 µs at tt (same parameter sets). The PFD had already taken the reference edge at which acquire started, so the realigned divider edge paired with it a period later as a 10 ns UP pulse, which took vtune to the rail at once in the +1% cases. The nearest VCO edge in place of the first one after, with the PFD still armed, read 2.045 µs.
3. The realigned edge at the VCO edge nearest the next reference edge, with the PFD cleared together with the divider: 1.056 µs at tt, 1.157 µs at ss and 1.288 µs at ff (signoff sim at commit 01bc96c, eight offsets a case). No run reaches the rail at tt or ss, while at ff 8 of the 80 judged runs reach vdd. The gear's proportional pulses into C2 hold vtune 0.2 to 0.3 V above c1 while c1 slews, and c1 ends about 80 mV past its final value at the hand-over, which track then takes about 0.45 µs to settle. At ss the realignment is slightly worse than none (1.106 against 1.076 µs on the same four offsets), while at tt and ff it is better.
4. The realignment taken from pll_ctrl's realign output, so the divider and pfd_dz are held for one reference cycle and the first div32 edge after the release comes realign_offset_s after the next reference edge, on the nearest VCO edge. The divider's block run in the same bench gave 222 ps at ss (mean of 105 to 339 ps over four phases of the release), and settle_step read 1.187 µs at ss (band 1 at 1.046 V, −1% step, 256 mV past the window, no run clamped; signoff sim at commit d389200, eight offsets). With the release path's wire loads the block run gave 300 ps (183 to 418 ps) and settle_step again 1.187 µs, with 258 mV past the window (signoff sim at commit b24e094). The gear was left as it was. On the same parameter set the band 1 cases of the −1% step read 1.157 µs with realign_offset_s at zero and 1.086 µs with the realignment switched off (realign = 0, 350 mV past the window), so at ss the measured offset costs 30 ns against the ideal edge and the realignment itself 71 ns against none (model runs of bench model's relock cases on the parameter file of that run).
5. The gear retuned on the blocks as the model's sweep proposed. The zero resistor is now eight equal segments with the gear switch across the five on the c1 side, so 3R/8 stays in the gear (gear_r_factor 2.64 at tt and ss and 2.65 at ff, against 3.94). fll_cp's integral gear currents were doubled (317 and 320 µA up and dn at tt), and the gm pump's gear gm was raised 1.36 times by shortening Rgear from 65.6 to 37.6 µm (24.8 times the normal gm at tt). This gave 0.914 µs at tt, 0.857 µs at ss and 1.066 µs at ff (signoff sim of bench model at commit 42e70b5, model on that run's block parameters). At ff the worst case was still band 6 at 1.218 V with the −1% step to the window's top end (195 ps offset). The gear's release left c1 about 40 mV above its final value, and the error stayed beyond −5 ps until 1.07 µs after the step.
6. On the parameter sets of attempt 5 we ran the relock cases alone in the model. At ff the gear gm at 0.9 and 1.1 times attempt 5's gave 1.086 and 1.046 µs, the integral gear current at 0.75 and 0.6 times gave 0.955 and 1.015 µs, and 0.75 times with the gear gm at 1.05 to 1.15 times gave 0.924 to 0.945 µs. At tt the same integral current with the gear gm at 1.05 and 1.07 times read 0.995 and 1.025 µs, while 1.09 to 1.15 times read 0.834 to 0.844 µs, where the 78 ps offset is no longer the worst case. The blocks now carry the integral gear current at 1.5 times the original (XMSNG_C at 23 fingers, 237 and 236 µA at tt) and the gear gm at about 1.5 times the original (Rgear at 29 µm, 27.9, 26.2 and 29.1 times the normal gm at tt, ss and ff). settle_step reads 0.844 µs at tt (band 3 at 1.136 V, −1% step, 39 ps offset), 0.914 µs at ss (band 1 at 0.429 V, −1% step, 156 ps offset) and 0.935 µs at ff (band 6 at 1.218 V, −1% step, 273 ps offset), with no run clamped at the rails (signoff sim of bench model at commit 73ff234, model). The row is met at every corner.

At the crossings (run model_918758d, commit 918758d) the retuned gear meets settle_step at ss_cold, ff_hot and ss_rescap_low (0.834 to 0.945 µs) but reads 1.085 µs at ff_rescap_high, where the worst case is the +1% step from the lock point that the search reaches in band 1 after reset, at no divider offset. It is listed as settle_step_ff_rescap_high and has not been traced.

Also run in the model and not kept, because each changes a block or the logic and none meets 1 µs at every corner without holding vtune on the rail (tt unless named, parameter sets of commit 8797b9d, four offsets):

- Hand-over to track after 4 or 16 quiet cycles in place of 8: 1.116 and 1.278 µs. The gear held for 20 or 300 quiet cycles in track in place of 100: out of lock after the step, and 2.217 µs.
- fll_cp's gear current into vtune at 0.25, 0.5, 1.5 and 2 times: 2.369, 1.470, 0.924 and 0.955 µs. At 2 times ss read 0.904 µs and ff 0.995 µs with vtune on the rail. Its gear current into c1 at 0.5 and 2 times: 1.116 and 1.147 µs.
- The gm pump's gear at 1.5 and 2 times: 1.025 and 0.965 µs at ss, 1.126 and 1.086 µs at ff, and 0.874 µs at tt at 2 times.
- The gm pump's gear at 2 times with fll_cp's gear current into vtune at 1.5 times: 0.803, 0.884 and 1.005 µs at tt, ss and ff over eight offsets, with vtune on the rail at ff.

## Model agreement from a steady start (reviews T1 and Q3)

Both comparisons of bench loop now start in lock and step the reference edge. pump_en and fll_en are high from the operating point, the pumps' and pfd_dz's nodes come from it with pfd_dz's output latches low, and each run starts where a reference cycle of lock has ref and div32 low and the pump's window open, so that its first reference edge pairs with the next div32 edge. After three reference cycles in lock every later edge of the reference source moves by the step, 55 ps in the settling run and 30 ps in the ten cycles. The model runs from the state at the sample before the step (phase error against the lock point, vtune and c1) with the same step of its own reference edges. The ten cycles continue a hold run, which runs the last trim's clock deck on for seven reference cycles, and take the sampler's hold nodes at the settling run's level in lock. The bench fails when the hold's swing still moves by more than 0.02% a reference period over its last three periods, and when pfd_dz drives fll_cp at all in either run.

Every figure here is from `signoff sim` of bench loop (schematic runs, model records), or from the fll_cp block deck where it says so.

- fll_cp's dump followers took their tail bias from ib_cp and bias_p, which en grounds and lifts, so every enable of the pump put 2.84 fC into vtune and into c1 and every disable took 1.49 fC back (block deck at tt). The diode and the followers' tails are now biased whatever en says, en gates only the sources' mirror gates through a pass device, and the followers' pfet tails have a diode of their own. The enable charge is now 0.003 fC into either output. The pump's currents and match moved by under 0.5% and its pulse loss by under 0.4 ps, the idle current rose by 10 µA, and the disabled pump draws 68 µA for its followers. Bench deadzone reads 373.7 to 409 ps at tt (commit 94391d9). With the loop bench unchanged, agreement_pct went from 29.64% to 19.61% at tt and correction_ratio from 0.55 to 0.64, with lock_error_ps 1.01 and 0.17 ps of drift (commit 94391d9).
- Arming from the operating point needs pfd_dz's latches low and no div32 edge before the first reference edge. A div32 edge alone sets DN until the next reference edge, and the qualified pulse then drives a unit source into vtune for up to 10 ns. That is the likely cause of the 70 mV rise of vtune when the helper pump was first armed from the operating point (section on the dummy switches).
- The trims read the first 40 ns after the reference starts, while the swing still rises by about 0.06% a reference period as the amplitude loop takes up the sampler's load steps. The last trim at tt, run on for 190 ns in the clock deck, holds its swing within 0.2 mV from about 80 ns on. Its frequency keeps rising by about 23 kHz a reference period all the way, with vtune, vvar0 and vvar3 flat, which is the creep of an open bank switch's node that attempt 11 of the loop bench found. The hold run reads 0.0011% a period at tt, and 3.20015 GHz where the trim read 3.19999 GHz.
- A step from lock excites the filter's slow mode, which the old start had left out by presetting c1. The settling run at tt drifts 2.0 ps over its last 30 cycles, and the model 1.92 ps from the same state, where the bench's limit was 1 ps on the run's own drift. The bench now judges the settling by the drift of the gap between the two records (0.08 ps at tt, limit 1 ps). lock_error_ps rises to about 2 ps for the same reason.
- With the steady start at tt (commit c48847a): agreement_pct 18.28%, correction_ratio 0.537, lock_error_ps 2.14, start_error_ps 53.9, power 10.62 mW, div32 edges in the dead zone 10 of 10, 1681 CPU-seconds on a shared machine. The settling run's corrections a cycle are 0.08, 1.39, 2.99, 2.62, 4.06, 3.72, 3.63 and 3.46 ps against the model's 0.91, 2.47, 3.48, 4.09, 4.42, 4.54, 4.51 and 4.36 ps. The alternation has mostly gone, but the first two windows after the step carry 9% and 56% of the model's correction and the later ones 85 to 90%. The ten cycles correct 13.3 ps beyond a free drift of 0.48 ps a cycle where the model corrects 24.8 ps, cycle by cycle −0.64, 0.12, 0.64, 0.95, 1.15, 1.25, 1.28 and 1.30 ps against 0.26, 1.27, 1.92, 2.30, 2.49, 2.55, 2.50 and 2.39 ps.
- At ss the same bench (commit c48847a) gave a hold run at 3.20011 GHz with its swing moving −0.013% a reference period and a settling run that drifts 1.78 ps over its last 30 cycles, and then failed, because the ten-cycle run ended 1 ns after its last reference edge while ss samples 0.92 ns after the edge, so the last sample had no tank crossing after it. The run now ends half a nanosecond after its last sample (commit 9e54cde).
- On main with the folded gm pump and the pumps' large-signal tables (commit 9e54cde), the settling run at tt stopped 363 ns in with a time step too small at the pump's clamp diode XDc4 (pd2nw, area 0.25). The same deck by hand ran past 400 ns with 50 ps steps between the sampling windows, and with 100 ps steps once both clamp diodes were left out. The clamps are now the drain junctions of off pfets, and the settling run keeps its 100 ps steps (clean-clone run at commit 8c4a02b).

## Acquisition within fll_cp's range (reviews T3 and Q2)

The model now takes both pumps large-signal. Bench model's pump run climbs a staircase of nine held levels from −swing to +swing in the normal gear and comes back down it in the gear, two reference cycles a level, and the model interpolates the charge a period at the held sample. fll_cp's run sweeps vtune and c1 together from rail to rail in 36 steps in each gear, and the model takes each output's current at its own node. The own row fll_cp_range asks every fll_cp output to give at least 90% of its mid-window current over the range that vtune and c1 reach while acquire or the gear is high. In fll_cp's tables that range is 0.24 to 1.55 V at tt, 0.24 to 1.45 V at ss and 0.25 to 1.64 V at ff, about 0.1 V past each end of the control window. The gear's dn output into vtune is the first to fall at the top and its up output the first at the bottom.

With the gear as it stands, bench model reads (model on the same block runs, large-signal against linear):

| Corner | settle_step, large-signal | settle_step, linear | fll_cp_range_least_pct, large-signal | linear | Furthest past the window, large-signal |
|---|---|---|---|---|---|
| tt | 0.884 µs | 0.864 µs | 66.7% (dn into vtune at 1.661 V) | 61.4% | 211 mV |
| ss | 0.895 µs | 0.925 µs | 72.6% (dn into vtune at 1.547 V) | 69.2% | 187 mV |
| ff | 1.157 µs | 0.854 µs | 36.2% (dn into vtune at 1.826 V) | 13.8% | 286 mV |

The worst case at every corner is again a −1% step that ends at the window's top (band 3 at 1.145 V at tt, band 1 at 1.051 V at ss, band 6 at 1.220 V at ff). The linear column runs the relock and step cases on the same parameter sets with the tables taken out, so the model falls back to gm_normal_s, gm_gear_s and the mid-window currents. At ff the large-signal gear pump, whose charge levels off above about 0.15 V of held sample at 10 times the normal gm where the slope at zero is 29 times, no longer brings the step in within 1 µs.

Most of the excursion is not the frequency overshooting. After realign the divider starts within a VCO period of the reference, but the loop reacts to a pulse only in the cycles that follow it, so two to four cycles of a 1% error (300 to 600 ps) build up before the oscillator reaches its new frequency. Each dn pulse of the gear puts its charge on C2 and the varactor gates (0.86 pF at tt) before R takes it to C1, so at 630 µA a 340 ps pulse lifts vtune by about 0.25 V at the end of the pulse, which is where the table is judged. The frequency that winds the phase back must then be found above the window's top, where Kvco falls to about 50 MHz/V.

Attempts, each on the relock cases of bench model's parameter sets at the corner (64 to 80 runs, eight divider offsets), with the gear's knobs scaled in the model:

1. The gear tap moved from 3R/8 to 4R/8 (gear_r_factor 2) with the gm pump's gear gm at 0.76 times, so the gear gm times R stays where it was: 0.887 µs and 76.0% at tt, 2.632 µs and 79.0% at ss (61 of 64 runs over 1 µs), 0.884 µs and 49.9% at ff. The larger resistor slows the mode of R and C1 in the gear, and acquire can hand over with c1 well short of its final value (46 mV at tt with gear_r_factor 1.6), which then settles over microseconds.
2. The same tap with fll_cp's proportional gear current at 0.75 times and the gear gm at 0.5 times: 2.036 µs and 77.3% at tt, 2.441 µs and 80.8% at ss. gear_r_factor 2.2 with the gear gm at 0.85 times read 0.847 µs and 73.5% at tt, 2.372 µs and 77.4% at ss and 0.925 µs and 46.0% at ff.
3. The whole R in the gear with fll_cp's proportional gear current at 0.3 times, its integral gear current at 0.5 times and the gear gm at 0.3 times: 88.3% at tt, 89.0% at ss and 82.0% at ff, but settle_step 2.83, 3.75 and 2.56 µs.

A screen at tt over gear_r_factor 2.64, 2 and 1.6, fll_cp's proportional gear current at 0.5 to 1.25 times, its integral gear current at 0.5 to 2 times and the gear gm at 0.5 and 1 times (96 sets, two divider offsets) found no set above 76.5% that settles within 1 µs, and none above 84.3% at all. More gear current in both outputs raises the excursion, because the pulse's lift on C2 grows with it. At ff, the gear gm at 0.6 and 0.76 times or the integral gear current at 1.5 times left settle_step at 1.19 to 1.30 µs.

No setting of the gear's resistor tap, fll_cp's gear currents and the gm pump's gear gm holds the row at any corner while settle_step stays within 1 µs, and no single setting meets settle_step at tt, ss and ff together on the large-signal model, so the circuits were left as they are. Both rows stay open with the figures above. What is left is the lift of each gear pulse on C2 and the phase that builds before the loop reacts, which the knobs of the gear cannot reach together. Moving the control window's ends inwards was not tried, because it also narrows every band's span, and the least overlap at ss (27.1%) and the coverage's ends are judged over the same window.

## Operating points against the rails (review T5)

Every ngspice run of every bench now checks its initial transient solution and each printed operating point against the rails. Three failures came up on the way, each from `signoff sim` or the clean-clone run at the commit named.

- The first check read the nodes pinned by .ic as well. The trim's completion run pins every node of a snapshot of the oscillating deck, and a bank switch's open node sat at −0.31 V there, which is the waveform of the earlier run and not a solution (bench model at tt, commit 80becb5). Only nodes that Newton solved are checked now.
- ngspice writes its notes (gmin stepping) to stderr without buffering, and they landed inside a buffered printed line of the operating point (`xhelper.dn_gear = 1.7136227Note: ...`), which the check rightly read as garbled (bench model at tt, commit 80becb5). stderr now goes to a file of its own, which is appended to the log after the run.
- The check caught a false root that the benches had taken as results before. In mismatch sample 9 at ff the AC run of bench sampler put the swept bank's varactor node v3n at 1.4e9 V, a root of its short xhigh_po feed (clean-clone run at commit 8c4a02b). The bank's feeds are not mended yet, and the sample gives no figure (pending item static_phase_error).

The clean-clone run at commit 8c4a02b also failed twice for reasons of its own. Bench model at tt and ff ran past its 40-minute limit while helper simulations shared the machine, and the limit is now 60 minutes. Bench loop at ff stopped in its check of the helper's pulses, whose window ended at the requested stop, while ngspice's last point lay a hair before it, because the deck prints the stop to seven digits. The window now ends at the run's last point (commit 2586f68).

## Lock phase across the gear release (row settle_step at ss)

The gear raises the gm pump's gm about 25 times, so it takes away most of the detector's output-referred offset, and the lock phase moves by what is left of it when the gear is released. The release comes 100 quiet cycles after track begins, 1.5 to 1.65 µs after a 1% step, so a move above 5 ps puts settle_step past 1 µs. Bench model's pump table had its offset taken out, so the model could not see the move.

Bench model now runs the detector itself: ref_buf, the sampler and gm_pump on a tank stand-in at exactly 3.2 GHz at the bench's own swing and tank level, out held by a source at five levels across the control window in each gear, and the reference edges at two sampling phases 6 ps either side of the held zero. The model shifts its held sample by the zero-charge phase of the gear it is in at its vtune. The largest gap between the gears is the own row gear_release_move, at most 2.5 ps, half the settling rows' tolerance. On the pump of commit 1cf2327 bench model at ss read zero-charge phases from −1.57 to 5.25 ps in the normal gear and 0.96 to 2.12 ps in the gear, a gap of 3.14 ps at 1.36 V, and settle_step 1.147 µs (band 1 at 1.051 V, −1% step), where the offset-free model had read 0.885 µs (signoff sim, model with schematic block runs).

The causes came from experiment decks at ss that were not committed (ref_buf, sampler and gm_pump on signoff's ss header, a 0.845 V tank at 1.013 V through 20 Ω, out held by a source).

- The normal gear's zero-charge phase moved by 5.9 ps over 0.4 to 1.3 V of out. The pump's DC output current moved by only 7 nA a volt, against 78 nA a volt averaged over a period with the window switching. The dump cascodes drained into the rails, so f2 and b6 moved at every switch by the cascodes' drain-induced shift, and the charge that this took from out grew with out. With both dump cascodes draining into a source at out's level the span of the charge at zero held fell from 0.85 to 0.33 fC a period.
- In the gear the held zero came 1.4 to 1.9 ps later and the held slope was 8% lower than in the normal gear, because the sources of the input pair then also carry the gear's tails, switches, Rgear and its 80 fF lead, so the hold nodes see more of the input gates' capacitance. A 4 or 8 kΩ resistor in series with the lead took back only 0.4 to 0.5 ps of it.

Attempts, as the gap of the normal gear's zero-charge phase to the gear's at out of 0.4, 0.77 and 1.3 V on those decks (−3.0, −1.0 and +2.3 ps before):

1. A dump follower alone, an nfet and a pfet pair with tied outputs and 1 µA tails with the dump on 0.2 pF: −2.9, −2.0 and −1.3 ps. The dependence on out was gone and the gear's shift of the held zero was left.
2. The follower and the input pair at 2 by 0.5 µm in place of 2 by 1 µm: −2.0, −1.1 and −0.4 ps.
3. The follower and the input pair at 1 by 0.5 µm: −1.7, −0.7 and 0.0 ps at ss, −1.3 to −1.0 ps at tt and −1.3 to −0.9 ps at ff (tt and ff on headers of the same form with 1.09 and 1.15 V of tank level). Bench model then read gear_release_move 1.41, 1.63 and 1.50 ps and settle_step 0.864, 0.935 and 0.925 µs at tt, ss and ff (signoff sim). Bench sampler's held common mode read 107 mV above the tank's at ff against the own row's 100 mV (80 and 58 mV at tt and ss), because the small pair gave up about 4 fF of each hold node's capacitance, which had diluted the dummy switches' excess charge.
4. As 3 with a fixed 4 fF MIM on each input of the pump. The held common mode read 63, 37 and 86 mV, but the held slope fell at ss and rose at ff, so bench model read the bandwidth at 2.225 MHz at ss against 2.25 MHz, and settle_step went back to 1.157 µs at ff (signoff sim).
5. As 3 with 2 fF on each input, which is the pump now. In signoff sim of each bench at tt, ss and ff, which the clean-clone run at commit 2316e94 repeated to the digit, bench model reads gear_release_move 1.36, 1.61 and 1.28 ps, settle_step 0.864, 0.935 and 1.157 µs, and the bandwidth 2.90 to 3.42, 2.30 to 2.74 and 2.95 to 3.63 MHz. Bench sampler reads the held common mode at 70, 45 and 95 mV and the static phase error, worst of ten samples, at 6.70 ps at tt and 9.46 ps at ss, and 5.95 ps over nine samples at ff, against 9.36, 14.0 and 7.10 ps. The pump's output resistance in the normal gear is 20.7 MΩ at 110 °C (gm_pump_rout at tt).

In a whole transistor loop at ss that starts in lock in the normal gear, raises the gear for 35 reference cycles and releases it (band 1 at 0.750 V, the loop bench's own search and trim, the pump of commit 1cf2327, experiment run not committed), the sampling phase moved by +17.5 ps at the release and was still moving 50 cycles later. The detector's gap at that vtune is about 1 ps. The rest is the current that c1 needed, because c1 ramped at 6 mV/µs all through the run. Carrying 135 nA into C1 takes about 17 ps of held sample at the normal gear's gm and 0.4 ps in the gear. Open-loop runs of the tuning runs' deck at ss in band 1 (experiment, not committed) show the oscillator's free-running frequency creeping up as 1.5 MHz for each e-fold of the time since enable, 0.6 MHz/µs 2.5 µs after enable and 0.4 MHz/µs after 3.5 µs, whether or not vtune steps by 0.28 V. A 1% step in operation comes at least 20 µs after enable, after the band search, where the law, extrapolated beyond the 4.2 µs that were run, gives under 0.1 MHz/µs and about 2 ps in the normal gear. A run that releases the gear within a few microseconds of enable sees the creep in full. The node that creeps was not found; the open switch nodes of the off bank bits were not saved in those runs. The model's oscillator does not creep (pending item vco_creep).
