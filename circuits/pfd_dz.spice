.subckt pfd_dz vdd vss ref div32 up dn acquire fll_act clear realign

* INPUT MODES
XMACQP acquire_b acquire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMACQN acquire_b acquire vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* REF FLIP-FLOP
* armed node, set while ref is low and cleared by the reset, pfets wide to beat the keeper
XMAREFP1 arm_ref_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMAREFP2 arm_ref ref arm_ref_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMAREFN arm_ref reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* keeper, weak devices so the set and reset paths win
XMAKREFP arm_ref_b arm_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMAKREFN arm_ref_b arm_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMAWREFP arm_ref arm_ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMAWREFN arm_ref arm_ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* output node, discharged on the rising ref edge while armed, 2 um stack for a fast edge
XMOREFN1 up_raw_b ref stack_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOREFN2 stack_ref arm_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOREFP up_raw_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOIREFP up_raw up_raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ fast rise, which sets the activity threshold near 65 ps at tt
XMOIREFN up_raw up_raw_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOWREFP up_raw_b up_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMOWREFN up_raw_b up_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* DIV FLIP-FLOP
* armed node, set while div32 is low and cleared by the reset, pfets wide to beat the keeper
XMADIVP1 arm_div_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMADIVP2 arm_div div32 arm_div_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMADIVN arm_div reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* keeper, weak devices so the set and reset paths win
XMAKDIVP arm_div_b arm_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMAKDIVN arm_div_b arm_div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMAWDIVP arm_div arm_div_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMAWDIVN arm_div arm_div_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* output node, discharged on the rising div32 edge while armed, 2 um stack for a fast edge
XMODIVN1 dn_raw_b div32 stack_div vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMODIVN2 stack_div arm_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMODIVP dn_raw_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOIDIVP dn_raw dn_raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ fast rise, which sets the activity threshold near 65 ps at tt
XMOIDIVN dn_raw dn_raw_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOWDIVP dn_raw_b dn_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMOWDIVN dn_raw_b dn_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* RESET PATH
* both outputs high, then a delay so the narrowest raw pulse still reaches the pump
XMRP1 both_p up_raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRP2 both dn_raw_b both_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRN1 both up_raw_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMRN2 both dn_raw_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
* an inverter and a NAND of delay, reset drives both armed nodes and follows realign as well
XMRD1P both_delay_b both vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRD1N both_delay_b both vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMRD2P reset both_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRD2Q reset realign_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMRD2P, so a pulse in flight ends soon after realign rises
XMRD2N reset both_delay_b reset_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two in series, twice the inverter's 1 um
XMRD2M reset_n realign_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMRD2N
XMRLP realign_b realign vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMRD1P, drives two 2 um gates
XMRLN realign_b realign vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as XMRD1N
Cwire_realign_b realign_b vss 1f $ wire load estimate
* reset_b follows reset, so the armed node is cleared before the output node is lifted
XMRD3P reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRD3N reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* UP QUALIFIER
* up_excess is high only while up_raw alone is high, so its width is the edge spacing
* the armed node blanks the sliver left when both outputs fall together at reset
* 4 um nfets because three are in series, small pfets and a 2 um inverter keep the node light
* so that edge spacings near 70 ps at tt still make a pulse
XMXUPP1 up_excess_b up_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMXUPP2 up_excess_b dn_raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMXUPP3 up_excess_b arm_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMXUPN1 up_excess_b up_raw up_excess_n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMXUPN2 up_excess_n1 dn_raw_b up_excess_n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMXUPN3 up_excess_n2 arm_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMXUPIP up_excess up_excess_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMXUPIN up_excess up_excess_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
* A current ramp sets the tracking dead zone. Its current is Cs*Vtrip*f_ref from the reference
* below, so the time to the trip point is a ratio of MIM capacitors times the reference period.
XMRUPS ramp_up ramp_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 as=1.74 ad=1.16 ps=12.87 pd=8.58 $ eight units of the reference's source
XMRUPR ramp_up up_excess_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds the ramp within 30 mV of vss against the source
XCUPR ramp_up vss sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 $ 23 fF, sets the ramp time with XCSAMPLE, device and wire add about 10 fF
Cwire_ramp_up ramp_up vss 1f $ wire
XMDUPP1 up_long_b ramp_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, so the inverter trips below mid-supply (0.75 V at tt)
XMDUPN1 up_long_b ramp_up vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ strong, same reason
XMDUPP up_long up_long_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMDUPN up_long up_long_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
* up_qual_b is low while up_excess is high in acquire, or outlasts the ramp delay in track
XMQUPN1 up_qual_b up_excess up_qual_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQUPN2 up_qual_n acquire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQUPN3 up_qual_n up_long vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQUPP1 up_qual_b up_excess vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQUPP2 up_qual_p acquire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMQUPP3 up_qual_b up_long up_qual_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* up is the raw pulse in acquire and the qualified pulse in track, sized for the pump switch gates
XMYUPN1 up up_qual_b up_out_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMYUPN2 up_out_n acquire_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMYUPN3 up_out_n up_raw_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMYUPP1 up up_qual_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMYUPP2 up_out_p acquire_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
XMYUPP3 up up_raw_b up_out_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
Cwire_up up vss 2f $ wire to the pump

* DN QUALIFIER
* dn_excess is high only while dn_raw alone is high, so its width is the edge spacing
* the armed node blanks the sliver left when both outputs fall together at reset
* sized as the up side
XMXDNP1 dn_excess_b dn_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMXDNP2 dn_excess_b up_raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMXDNP3 dn_excess_b arm_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMXDNN1 dn_excess_b dn_raw dn_excess_n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMXDNN2 dn_excess_n1 up_raw_b dn_excess_n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMXDNN3 dn_excess_n2 arm_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMXDNIP dn_excess dn_excess_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMXDNIN dn_excess dn_excess_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
* same ramp as the up side
XMRDNS ramp_dn ramp_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 as=1.74 ad=1.16 ps=12.87 pd=8.58 $ eight units of the reference's source
XMRDNR ramp_dn dn_excess_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds the ramp within 30 mV of vss against the source
XCDNR ramp_dn vss sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22 $ as XCUPR
Cwire_ramp_dn ramp_dn vss 1f $ wire
XMDDNP1 dn_long_b ramp_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, so the inverter trips below mid-supply (0.75 V at tt)
XMDDNN1 dn_long_b ramp_dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ strong, same reason
XMDDNP dn_long dn_long_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMDDNN dn_long dn_long_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
* dn_qual_b is low while dn_excess is high in acquire, or outlasts the ramp delay in track
XMQDNN1 dn_qual_b dn_excess dn_qual_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQDNN2 dn_qual_n acquire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQDNN3 dn_qual_n dn_long vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQDNP1 dn_qual_b dn_excess vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMQDNP2 dn_qual_p acquire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMQDNP3 dn_qual_b dn_long dn_qual_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* dn is the raw pulse in acquire and the qualified pulse in track, sized for the pump switch gates
XMYDNN1 dn dn_qual_b dn_out_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMYDNN2 dn_out_n acquire_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMYDNN3 dn_out_n dn_raw_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMYDNP1 dn dn_qual_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMYDNP2 dn_out_p acquire_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
XMYDNP3 dn dn_raw_b dn_out_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
Cwire_dn dn vss 2f $ wire to the pump

* ACTIVITY LATCH
* set-dominant, clear acts only while neither qualified pulse is present
* small devices, it only loads the qualifier outputs
XMLP1 active up_qual_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMLP2 active dn_qual_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMLP3 active_p active_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMLP4 active clear active_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMLN1 active up_qual_b active_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMLN2 active_n1 dn_qual_b active_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMLN3 active_n2 active_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMLN4 active_n2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMLIP active_b active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMLIN active_b active vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* output buffer keeps the logic load off the latch
XMLOP fll_act active_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMLON fll_act active_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* OTA TAIL BIAS
* Self-biased reference, 7.8 uA set by the gate-source difference of a 1:4 pair across XRB.
* Only the amplifier's tail takes it, so its drift with temperature leaves the ramps alone.
XMBN1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ wide for low overdrive
XMBN2 bias_p bias_n bias_r vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 as=9.57 ad=9.28 ps=83.2 pd=80.58 $ four times XMBN1
XRB bias_r vss vss sky130_fd_pr__res_xhigh_po w=1 l=3 $ 6 kohm
XMBP1 bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ l=1 like the tail
XMBP2 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMBP1

* RAMP REFERENCE PHASES
* sample joins sense while ref is low and is dumped while ref is high, never both, so the
* charge step on sense falls 5 ns away from the ramps, which run around the rising edge
XMPD1P ref_delay_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPD1N ref_delay_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPD2P ref_delay ref_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPD2N ref_delay ref_delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPCP1 connect_p ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NOR, two in series
XMPCP2 connect ref_delay connect_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMPCN1 connect ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPCN2 connect ref_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPAP1 dump_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPAP2 dump_b ref_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPAN1 dump_b ref dump_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND, two in series
XMPAN2 dump_n ref_delay vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMPAIP dump dump_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMPAIN dump dump_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* RAMP REFERENCE
* sense is held at the trip point of a replica of the ramps' detecting inverter while XCSAMPLE
* takes Cs*Vtrip from it every reference period, so the mirrored current is Cs*Vtrip*f_ref
XMSWC sense connect sample vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ settles XCSAMPLE well within the 5 ns phase at 1.71 V
XMSWD sample dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same
XCSAMPLE sample vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 103 fF, Cs
XCSENSE sense vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, keeps the charge step on sense near a fifth of Vtrip
XMSS sense ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source, 7.7 uA at tt
XMTP trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ replica of XMDUPP1
XMTN trip trip vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ replica of XMDUPN1
* amplifier, a pmos pair because its inputs sit near 0.75 V
XMOT ota_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of XMBP2, about 4 uA
XMOA ota_out sense ota_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low threshold, for the tail's headroom at 1.71 V
XMOB ota_mirror trip ota_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMOA
XMOC ota_out ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOD ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRZ ota_out ota_zero vss sky130_fd_pr__res_xhigh_po w=1 l=17 $ 34 kohm, zero near the sense node's pole
XCOTA ota_zero vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, integrator
* current set by the amplifier, degenerated so the loop gain stays low enough for XCOTA
XMG ref_gate ota_out gate_deg vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wide, so ota_out sits near 0.7 V
XRG gate_deg vss vss sky130_fd_pr__res_xhigh_po w=1 l=10 $ 20 kohm
XMGD ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit, as XMSS
* the ramps' gates get the mean through a 100 ns filter, so the sense node's ripple stays out
XRF ref_gate ramp_gate vss sky130_fd_pr__res_xhigh_po w=1 l=50 $ 100 kohm
XCF ramp_gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF to vdd, so the gate follows the supply

* REFERENCE START-UP
* While the reference current is under about half its value, run stays low and XMK lifts
* ota_out, which would otherwise slew up from ground on the amplifier's tail alone.
XMKS run ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.42 of the unit source
XMKD run bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ a fifth of XMBN1, so run rises once XMKS carries about half the unit current
XMK ota_out run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so the lift is a few times the tail's current

* START-UP
XMSU start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak long pull-up, about 1 uA
XMSD start bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low Vth, so it overcomes XMSU once bias_n holds a Vgs even at ff and -40 C
XMS bias_p start bias_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls bias_p into bias_n until the loop runs
.ends pfd_dz
