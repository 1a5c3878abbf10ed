.subckt sampler p n samp sp sn vss

* SWITCHES
* Low Vth for overdrive at the 0.9 V crossing, where the loop locks
XMsp p samp sp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ Ron about 0.5 kohm, 10 ps with the hold node
XMsn n samp sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ Ron about 0.5 kohm, 10 ps with the hold node

* HOLD CAPACITORS
XChp sp vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 10.6 fF, small to keep the tank load step and its spur low
XChn sn vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 10.6 fF, small to keep the tank load step and its spur low
Cwire_sp sp vss 1f $ wire load estimate
Cwire_sn sn vss 1f $ wire load estimate
.ends sampler
