.subckt div_tspc vdd vss clk q reset

* The PMOS are pfet_01v8 because pfet_01v8_lvt needs l of 0.35 um or more.

* SAMPLE STAGE
XP1 mid1 state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x1 up through XP2 within half a cycle
XP2 x1 clk mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XP1
XN3 x1 state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, x1 falls with a whole phase to spare

* PRECHARGE STAGE
XP4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges x2 in the low phase
XN5 x2 x1 mid2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked evaluate pair sets the speed
XN6 mid2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XN5

* RESET
* Holding x2 low keeps XP7 on and XN9 off, so state stays high and q low. With the clock low
* XN12 only fights XP4, and state keeps its level because XN8 is off.
XN12 x2 reset_late vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads x2 least
* Two slow inverters delay the release by about 0.2 ns at tt, which centres the first div32
* edge on the reference edge between the ss and ff corners.
XP15 reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for delay
XN15 reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for delay
XP16 reset_late reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for delay
XN16 reset_late reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for delay

* OUTPUT STAGE
XP7 state x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ charges state, XP1 and the output inverter
XN8 state clk mid3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
XN9 mid3 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XN8

* OUTPUT INVERTER
XN10 q state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next clock input, about 6 fF
XP11 q state vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice XN10
Cwire_x1 x1 vss 0.5f $ wire load estimate
Cwire_x2 x2 vss 0.5f $ wire load estimate
Cwire_state state vss 0.5f $ wire load estimate
Cwire_q q vss 1f $ wire load estimate
Cwire_reset_b reset_b vss 0.5f $ wire load estimate
Cwire_reset_late reset_late vss 0.5f $ wire load estimate

.ends div_tspc
