.subckt sampler p n samp samp_b sp sn vss

* SWITCHES
* Native devices, because the switches conduct at the 0.9 V tank crossing with a 1.71 V gate.
* An nfet_01v8_lvt there sits at threshold at ss and -40 C and tracked with a gain of 0.22.
XMsp p samp sp vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ L is the native device's minimum, W sets the tracking gain
XMsn n samp sn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as XMsp

* DUMMY SWITCHES
* Shorted half-size devices on samp_b take back the channel charge that each switch leaves on its
* hold node as it opens. Without them the held common mode fell 0.1 to 0.2 V below the tank's and
* the pump's low-side input ran out of headroom.
XMdp sp samp_b sp vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half of XMsp, whose charge splits between tank and hold node
XMdn sn samp_b sn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMdp

* HOLD CAPACITORS
XChp sp vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 10.6 fF, small to keep the tank load step and its spur low
XChn sn vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 10.6 fF, small to keep the tank load step and its spur low
Cwire_sp sp vss 1f $ wire load estimate
Cwire_sn sn vss 1f $ wire load estimate
.ends sampler
