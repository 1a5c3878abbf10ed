.subckt gm_pump vdd vss sp sn gate en gear out ib_pump

* BIAS
* 5 uA reference diode, 1 uA for each 4 um, wide so the tails need little headroom at 0.5 V input
XMbias ib_pump ib_pump vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* CASCODE BIAS
XMcascp pbc ib_pump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 3 uA, it also recharges the switched cascode gates
XMpdiode pbc pbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.8 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ sets pbc near 1.13 V, so the PMOS bottoms keep about 0.25 V
XMcascn nbc pbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.8 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ 3 uA copy
XMndiode nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=4 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ long, so the NMOS bottoms keep about 0.2 V
* Gear doubles the cascode bias current so the legs keep their headroom at four times the current
XMgbias gbias ib_pump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 3 uA
XMgbiasswitch pbc gear gbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small drop at 3 uA
XCpbc pbc vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the bias while the cascode gates switch
XCnbc nbc vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the bias while the cascode gates switch

* INPUT PAIR
XMtail1 s1 ib_pump vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA a side
XMtail2 s2 ib_pump vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA a side
XMin1 d1 sp s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low Vth keeps the tails in saturation at 0.5 V input
XMin2 d2 sn s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low Vth keeps the tails in saturation at 0.5 V input
* 2/Rdeg sets gm, so gm times the filter resistor is a poly ratio
* 260 um in all gives about 0.9 uS at tt averaged over a reference period with the 9.4 ns
* window. The sampler's dummy switches took out the switches' signal-dependent charge, which had
* lifted the held slope by 5 to 11%, and the oscillator's flatter amplitude over the bands later
* lowered the swing at the lock points by 5 to 11%, so the degeneration went from 326 to 282 and
* then 260 um to hold the loop gain.
* The held slope is lower at ss than at ff, so this centres the bandwidth window between the ss
* and ff lock points.
* Rdeg is drawn in two halves. The kit lumps half of a resistor's substrate capacitance at each
* end, and in one piece the charge it takes after an input step came through the mirrors and
* inflated the first window. The midpoint does not move for a differential input.
XRdeg1 s1 sdeg vss sky130_fd_pr__res_xhigh_po w=0.35 l=130
XRdeg2 sdeg s2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=130

* GEAR
XMgtail1 t1 ib_pump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 3 uA more in gear
XMgtail2 t2 ib_pump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 3 uA more in gear
XMgswitch1 s1 gear t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small drop at 3 uA
XMgswitch2 s2 gear t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small drop at 3 uA
* Rgear in parallel and four times the tail current give about 28 times the gm in gear at tt
* The xhigh_po voltage coefficient turns the resistance negative near 60 V on a short narrow resistor, and Newton found such a false operating point, so Rgear is wide and long
XMgres1 s1 gear g1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ Ron well under Rgear
XRgear g1 g2 vss sky130_fd_pr__res_xhigh_po w=2 l=29 $ sets the gear's gm with the tails
XMgres2 s2 gear g2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ Ron well under Rgear

* PMOS LOADS
* Every mirror is cascoded the same way, so the systematic errors of the two paths cancel
* 6 um bottoms and lvt cascodes stay saturated at the 4 uA of gear within 0.35 V of vdd at 110 C
XMp1 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMpc1 d1 pbc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMp2 a2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMpc2 d2 pbc a2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMp3 a3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMpc3 vgn pbc a3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* NMOS DIODE
* cascoded like the output leg
XMnc4 vgn nbc b4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMn4 b4 vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58

* OUTPUT
* The leg current is steered to out or to a dump cascode, so a5 and b6 never move and the window injects no net charge
XMp5 a5 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMpc5 out gatep a5 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMpd5 vss dumpp a5 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMnc6 out gaten b6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMnd6 vdd dumpn b6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMn6 b6 vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
Cwire_out out vss 3f $ wire load estimate

* CASCODE GATE DRIVERS
* minimum pull-offs, wider pass devices settle the cascode gates within 100 ps
XMoffp gatep on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMonp gatep onb pbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMoffpd dumpp onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMonpd dumpp on pbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMoffn gaten onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMonn gaten on nbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMoffnd dumpn on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMonnd dumpn onb nbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ENABLE LOGIC
* minimum size, the loads are four small gates
XMna1 onb gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMna2 onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMna3 onb gate mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMna4 mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMinvp on onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMinvn on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends gm_pump
