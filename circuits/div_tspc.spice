.subckt div_tspc vdd vss clk q

* The PMOS are pfet_01v8 because pfet_01v8_lvt needs l of 0.35 um or more.

* SAMPLE STAGE
XP1 mid1 state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x1 up through XP2 within half a cycle
XP2 x1 clk mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XP1
XN3 x1 state vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, x1 falls with a whole phase to spare

* PRECHARGE STAGE
XP4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges x2 in the low phase
XN5 x2 x1 mid2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked evaluate pair sets the speed
XN6 mid2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XN5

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

.ends div_tspc
