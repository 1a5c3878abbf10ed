.subckt sampler p n samp sp sn vss

* SWITCHES
* Native devices, because the switches conduct at the 0.9 V tank crossing with a 1.71 V gate.
* An nfet_01v8_lvt there sits at threshold at ss and -40 C and tracked with a gain of 0.22.
XMsp p samp sp vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ L is the native device's minimum, W sets the tracking gain
XMsn n samp sn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as XMsp

* HOLD CAPACITORS
XChp sp vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 10.6 fF, small to keep the tank load step and its spur low
XChn sn vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 10.6 fF, small to keep the tank load step and its spur low
Cwire_sp sp vss 1f $ wire load estimate
Cwire_sn sn vss 1f $ wire load estimate
.ends sampler
