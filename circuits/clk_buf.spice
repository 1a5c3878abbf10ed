.subckt clk_buf vdd vss p n clk_out clk_div ib_buf

* BIAS
XMB ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA diode
XMT tail ib_buf vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 40 times the diode, short for a low saturation voltage

* CML STAGE
XM1 out_n p tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ tail headroom at the 0.9 V tank level against input capacitance
XM2 out_p n tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches XM1
XR1 vdd out_n vss sky130_fd_pr__res_high_po w=1 l=1.5 $ about 870 ohm for 0.8 V swing
XR2 vdd out_p vss sky130_fd_pr__res_high_po w=1 l=1.5 $ matches XR1
Cwire_out_n out_n vss 2f $ wire load estimate
Cwire_out_p out_p vss 2f $ wire load estimate

* SELF-BIASED INVERTERS
XC1 out_p ac_out sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, about seven times the inverter input
XR3 ac_out out1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 $ bias at the trip point, corner far below the clock
XM3 out1 ac_out vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ gain at 3.6 GHz into a fanout of one
XM4 out1 ac_out vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice XM3
XC2 out_n ac_div sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as XC1
XR4 ac_div div1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 $ same as XR3
XM11 div1 ac_div vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ same as XM3 for the coupling below
XM12 div1 ac_div vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same as XM4
Cwire_out1 out1 vss 1f $ wire load estimate
Cwire_div1 div1 vss 1f $ wire load estimate

* Each CML output alone is not half-wave symmetric and gives a 53% duty cycle.
* Weak cross-coupled inverters make out1 and div1 cross together, which brings it back to 50%.
XM15 div1 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a seventh of XM3
XM16 div1 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XM15
XM17 out1 div1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XM15
XM18 out1 div1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM16

* ADC CLOCK CHAIN
XM5 out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ equal to XM3 so its trip sits at the mean of out1
XM6 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ equal to XM4
XM7 out3 out2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small so out2 swings fully at ss and -40 C, fanout 4.5
XM8 out3 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=4 ad=1.595 as=2.3925 pd=12.16 ps=18.24 $ 2.2 times XM7, balances duty with XM10
XM9 clk_out out3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 200 fF at 45 ps edges
XM10 clk_out out3 vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=8 ad=7.54 as=9.425 pd=54.32 ps=67.9 $ 2.6 times XM9, sets the duty spread over corners
Cwire_out2 out2 vss 1f $ wire load estimate
Cwire_out3 out3 vss 2f $ wire load estimate
Cwire_clk_out clk_out vss 5f $ wire load estimate

* DIVIDER CLOCK DRIVER
XM13 clk_div div1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ loads div1 as XM5 loads out1
XM14 clk_div div1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice XM13
Cwire_clk_div clk_div vss 3f $ wire load estimate

.ends clk_buf
