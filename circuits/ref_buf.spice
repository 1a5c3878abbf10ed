.subckt ref_buf vdd vss ref_in ref_clk samp samp_b gate

* INPUT
* small first stage on the 50 ohm line, then a copy for the pulse logic
XMinp refb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small load on the 50 ohm line
XMinn refb ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of XMinp
XMbufp ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the delay line and both pulse gates
XMbufn ref refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of XMbufp

* REFERENCE CLOCK
XMclkp ref_clk refb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 30 fF of pfd_dz and logic
XMclkn ref_clk refb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half of XMclkp
Cwire_ref_clk ref_clk vss 5f $ wire load estimate

* DELAY LINE
* Stages 3 to 5 set the 250 ps sample width and stages 6 and 7 the gap before the pump window
* MIM loads make each stage about 80 ps
XMd1p delay1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, the MIM load sets the delay
XMd1n delay1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XCd1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 $ load for about 80 ps a stage
XMd2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as XMd1p
XMd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XMd1n
XCd2 delay2 vss sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 $ same as XCd1
XMd3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as XMd1p
XMd3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XMd1n
XCd3 delay3 vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 $ smaller, trims the sample width
XMd4p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as XMd1p
XMd4n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XMd1n
XCd4 delay4 vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 $ same as XCd3
XMd5p delay5 delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as XMd1p
XMd5n delay5 delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XMd1n
XCd5 delay5 vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 $ same as XCd3
XMd6p delay6 delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as XMd1p
XMd6n delay6 delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XMd1n
XCd6 delay6 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ larger, sets the gap before the pump window
XMd7p delay7 delay6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as XMd1p
XMd7n delay7 delay6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XMd1n
XCd7 delay7 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ same as XCd6

* SAMPLE PULSE
* samp is high from delay2 rising to delay5 falling
XMsap pulse_b delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NAND pull-up
XMsbp pulse_b delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMsap
XMsan pulse_b delay2 sample_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked pull-down, sized like the pull-ups
XMsbn sample_mid delay5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMsan
* The falling edge of samp is the sampling instant, so the pull-down is strong
XMsdp samp pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives both switch gates
XMsdn samp pulse_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ equal to XMsdp for a fast falling edge
Cwire_samp samp vss 3f $ wire load estimate

* DUMMY DRIVE
* samp_b takes two stages from pulse_b, so the dummies turn on just after the switches open and
* the charge they take comes from the isolated hold nodes, never from the tank.
XMbp pulse_d pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on pulse_b, so samp keeps its edge
XMbn pulse_d pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fast fall, which starts samp_b's rise
XMbdp samp_b pulse_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ rising edge meets samp's fall on half its load
XMbdn samp_b pulse_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the dummies' turn-off edge is not timed
Cwire_samp_b samp_b vss 3f $ wire load estimate

* PUMP WINDOW
* gate is low from the reference edge until delay7 falls, so it opens after samp and closes before the next one
* The window spans nearly the whole period, so the spread of the delay line moves the averaged gm by only a few percent
XMgap gate ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate drives only the pump's switches
XMgbp gate delay7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as XMgap
XMgan gate ref gate_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ stacked pull-down
XMgbn gate_mid delay7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as XMgan
Cwire_gate gate vss 3f $ wire load estimate
.ends ref_buf
