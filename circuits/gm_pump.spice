.subckt gm_pump vdd vss sp sn gate en gear out ib_pump

* BIAS
XMbias ib_pump ib_pump vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 5 uA reference diode, 1 uA for each 4 um, wide so the tails need little headroom at 0.5 V input
XMgip gearb gear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, drives four switch gates
XMgin gearb gear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size

* CASCODE BIAS
XMcascp pbc ib_pump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 3 uA, it also recharges the switched cascode gates
XMpdiode pbc pbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.8 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ sets pbc near 1.11 V, so the fold sources keep about 0.25 V
XMcascn nbc pbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.8 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ 3 uA copy
XMndiode nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ long, so the NMOS bottoms keep their degeneration drop and about 0.15 V
* Gear doubles the cascode bias current so the legs keep their headroom at four times the current
XMgbias gbias ib_pump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 3 uA
XMgbiasswitch pbc gear gbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small drop at 3 uA
XCpbc pbc vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the bias while the cascode gates switch
XCnbc nbc vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the bias while the cascode gates switch

* FOLD SOURCE BIAS
* The fold sources never carry signal, so they are long for matching and only their
* 0.25 V of headroom under vdd limits them
XMfsink pfold ib_pump vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2 uA, one fold source's current
XMfdiode pfold pfold vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=5.5 as=6.38 ad=6.38 ps=44.58 pd=44.58 $ same device as the fold sources
XCpfold pfold vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds pfold while the gear switches

* INPUT PAIR
XMtail1 s1 ib_pump vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 1.2 uA, long for matching, the drain capacitance keeps the first window after a step near the settled charge
XMtail2 s2 ib_pump vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XMtail1
* In the gear the sources also carry the gear's tails, switches and Rgear, so the hold nodes see
* more of the input gates' capacitance, and 2 by 1 um gates moved the held zero by 1.4 to 1.9 ps
* between the gears at ss
XMin1 f1 sp s1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ low Vth keeps the tails in saturation at 0.5 V input, small gate for the hold nodes
XMin2 f2 sn s2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as XMin1
* A fixed load on each hold node takes back part of the capacitance that the small pair gave up.
* Without it the dummy switches' excess charge lifted the held common mode 107 mV above the tank's
* at ff, and 4 fF cost 6% of the held slope at ss.
XCinp sp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2 fF
XCinn sn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ same as XCinp
* 2/Rdeg sets gm, so gm times the filter resistor is a poly ratio
* 260 um in all gives about 0.88 uS at tt averaged over a reference period with the 9.4 ns window.
* Rdeg is drawn in two halves. The kit lumps half of a resistor's substrate capacitance at each
* end, and the midpoint does not move for a differential input.
XRdeg1 s1 sdeg vss sky130_fd_pr__res_xhigh_po w=0.35 l=130
XRdeg2 sdeg s2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=130
* An operating point of a mismatch sample put sdeg at 1e15 V, where the voltage coefficient makes
* Rdeg negative, so the midpoint carries the same junction clamp as the NMOS degeneration
XMcdeg sdeg vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ held off, its drain junction is the clamp; long for little leakage

* GEAR
XMgtail1 t1 ib_pump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 3 uA more in gear
XMgtail2 t2 ib_pump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 3 uA more in gear
XMgswitch1 s1 gear t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small drop at 3 uA
XMgswitch2 s2 gear t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small drop at 3 uA
* Rgear in parallel and four times the tail current give about 25 to 30 times the gm in gear.
* The xhigh_po voltage coefficient turns the resistance negative on a short narrow resistor, so Rgear is wide and long.
XMgres1 s1 gear g1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ Ron well under Rgear
XRgear g1 g2 vss sky130_fd_pr__res_xhigh_po w=2 l=29 $ sets the gear's gm with the tails
* Cgear is a lead across Rgear that makes up for the mirror delay, so the first window in gear
* after a step carries its settled charge (0.80 to 0.87 of it without the lead)
XCgear g1 g2 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 80 fF, about 2.3 ns with Rgear
XMgres2 s2 gear g2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ Ron well under Rgear
* Out of gear the island of Rgear joins the rest only through off switches, and an operating
* point once put it at 407 V, so it is held at vss
XMghold1 g1 gearb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, carries only leakage
XMghold2 g2 gearb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, carries only leakage

* FOLD SOURCES
* Each carries one tail current and one NMOS leg, so the input drains sit near vdd - 0.25 V
* and the PMOS loads of the signal path are gone
XMf1 f1 pfold vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=5.5 as=6.38 ad=6.38 ps=44.58 pd=44.58 $ 2.1 uA, 121 um2 for 0.5 mV of threshold sigma, W/L 4 keeps out saturated at vdd - 0.35 V and 110 C
XMgfs1 u1 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gear switch, small drop at 6 uA
XMgf1 f1 pfold u1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 6 uA more in gear, so the NMOS leg keeps 3 uA
XMf2 f2 pfold vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=5.5 as=6.38 ad=6.38 ps=44.58 pd=44.58 $ same as XMf1
XMgfs2 u2 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMgfs1
XMgf2 f2 pfold u2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XMgf1

* NMOS MIRROR
* The only mirror in the signal path. Each device has a source resistor of about 64 kohm
* (75 mV at 1.2 uA), which divides its threshold mismatch by about 2.5. The gear shorts the
* resistors, because four times the current would drop four times the voltage.
XMpc1 vgn pbc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as the output cascode
XMnc4 vgn nbc b4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascoded like the output leg
XMn4 b4 vgn r4 vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 by 1 um, larger slows the first window after a step at ss
XRn4 r4 vss vss sky130_fd_pr__res_xhigh_po w=1 l=30 $ w=1 for 0.85% sigma of its own mismatch
XMsn4 r4 gear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gear short
* The junction clamps the source node below vdd, because Newton once found a false root with
* the node at 280 V, where the resistor's voltage coefficient makes it negative
XMc4 r4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ held off, its drain junction is the clamp; long for little leakage
XMn6 b6 vgn r6 vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ same as XMn4
XRn6 r6 vss vss sky130_fd_pr__res_xhigh_po w=1 l=30 $ same as XRn4
XMsn6 r6 gear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gear short
XMc6 r6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XMc4

* OUTPUT
* The leg currents are steered to out or to dump cascodes, so f2 and b6 never move and the window injects no net charge.
* The dump cascodes drain into a node that follows out, so both cascodes of a leg see one drain voltage.
XMpc5 out gatep f2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMpd5 dump dumpp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMnc6 out gaten b6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMnd6 dump dumpn b6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cwire_out out vss 3f $ wire load estimate

* DUMP FOLLOWER
* Dumped into the rails, f2 and b6 moved at each switch by the cascodes' drain-induced shift, and
* the charge that this took from out made an offset that grew with out, about 0.8 fC a period
* over the control window at ss. The two legs dump opposite currents, so the follower carries
* only their difference. An nfet pair covers the top of the window and a pfet pair the bottom.
XMftn dtail_n ib_pump vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA
XMfn1 dmirror_p out dtail_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfn2 dump dump dtail_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfmp1 dmirror_p dmirror_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfmp2 dump dmirror_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMftp dtail_p pfold vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=5.5 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ 1 uA, half a fold source
XMfp1 dmirror_n out dtail_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twice the nfet pair for mobility
XMfp2 dump dump dtail_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMfmn1 dmirror_n dmirror_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMfmn2 dump dmirror_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the dump through the closed window
Cwire_dump dump vss 2f $ wire load estimate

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
