.subckt fll_cp vdd vss up dn en gear vtune c1 ib_cp

* INPUT BUFFERS
* equal loads on up and dn, so the detector's pulses reach both sides with the same width
XMUBP1 up_in_b up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the minimum inverter, so the second stage sees fanout 2 and 60 ps pulses pass
XMUBN1 up_in_b up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pfet
XMUBP2 up_buffer up_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMUBN2 up_buffer up_in_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDBP1 dn_in_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the minimum inverter, so the second stage sees fanout 2 and 60 ps pulses pass
XMDBN1 dn_in_b dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pfet
XMDBP2 dn_buffer dn_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMDBN2 dn_buffer dn_in_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* CONTROLS
* the gear paths only follow up and dn while gear is high
* pulses under about 60 ps at tt and 70 ps at ss, 1.71 V, -40 C are lost in the input inverters
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMUPP up_b up_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMUPN up_b up_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMGEARP gear_b gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGEARN gear_b gear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMDNP dn_b dn_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDNN dn_b dn_buffer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the unit sources' dump switches follow dn_b through one more inverter, so the output switch closes
* before the dump opens and the source's drain never floats up while vtune is connected
XMDDP dn_dump dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives two 3.5 um dump switches
XMDDN dn_dump dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pfet
* gear drivers taper up from light NAND gates, because NANDs sized for the wide switches need a
* stronger up_buffer and dn_buffer, whose load on the input inverters lost 80 ps pulses
XMUGPA up_gear_nand up_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMUGPB up_gear_nand gear vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMUGNA up_gear_nand up_buffer up_gear_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMUGNB up_gear_n gear vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMUGAP up_gear_pre up_gear_nand vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMUGAN up_gear_pre up_gear_nand vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMUGBP up_gear_b up_gear_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 as=2.175 ad=2.175 ps=15.58 pd=15.58
XMUGBN up_gear_b up_gear_pre vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 as=1.087 ad=1.087 ps=8.08 pd=8.08
XMUGIP up_gear up_gear_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 as=2.175 ad=2.175 ps=15.58 pd=15.58
XMUGIN up_gear up_gear_b vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 as=1.087 ad=1.087 ps=8.08 pd=8.08
XMDGPA dn_gear_nand dn_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDGPB dn_gear_nand gear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDGNA dn_gear_nand dn_buffer dn_gear_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMDGNB dn_gear_n gear vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMDGAP dn_gear_pre dn_gear_nand vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 as=1.305 ad=1.305 ps=9.58 pd=9.58
XMDGAN dn_gear_pre dn_gear_nand vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 as=0.6525 ad=0.6525 ps=5.08 pd=5.08
XMDGBP dn_gear_b dn_gear_pre vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 as=4.35 ad=2.175 ps=31.16 pd=15.58
XMDGBN dn_gear_b dn_gear_pre vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 as=2.175 ad=1.087 ps=16.16 pd=8.08
XMDGIP dn_gear dn_gear_b vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 as=4.35 ad=2.175 ps=31.16 pd=15.58
XMDGIN dn_gear dn_gear_b vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 as=2.175 ad=1.087 ps=16.16 pd=8.08

* BIAS
* diode and mirrors at l=0.5 with a low overdrive for headroom at the window edges
* The diode and the dump followers' tails stay biased whatever en says, and en gates only the
* sources' mirror gates (bias_n and bias_p), because tails that turn on with en kick the
* followers' gate charge into vtune and c1 (2.85 fC each at tt).
XMDIODE ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMENB bias_n en ib_cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ passes the diode's gate to the mirrors, no DC current
XMBIASN bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMBIASP bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58
* en low grounds the nfet mirror gates and lifts the pfet ones, so no source conducts
XMOFFN bias_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFFP bias_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* gear sources take their bias only while gear is high, so their steered current flows only then
XMGBN bias_gear_n gear bias_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMGBP bias_gear_n gear_b bias_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMGBOFFN bias_gear_n gear_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMGPN bias_gear_p gear bias_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMGPP bias_gear_p gear_b bias_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMGPOFFP bias_gear_p gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* GEAR REFERENCES
* The kit sets a device's threshold and model bin from its total width, so a multi-finger copy
* of a single-finger diode gains a ratio that moves with process and temperature, and differently
* for nfets and pfets. The gear current therefore crosses from single-finger to multi-finger
* devices in two steps that are each exact: eight copies of the unit diode give 80 uA, which feeds
* a multi-finger gear diode with the same fingers as the gear sources and sinks.
XMGRN1 gear_ref_p bias_gear_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDIODE
XMGRN2 gear_ref_p bias_gear_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDIODE
XMGRN3 gear_ref_p bias_gear_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDIODE
XMGRN4 gear_ref_p bias_gear_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDIODE
XMGRN5 gear_ref_p bias_gear_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDIODE
XMGRN6 gear_ref_p bias_gear_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDIODE
XMGRN7 gear_ref_p bias_gear_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDIODE
XMGRN8 gear_ref_p bias_gear_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDIODE
XMGRP1 gear_ref_n bias_gear_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP
XMGRP2 gear_ref_n bias_gear_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP
XMGRP3 gear_ref_n bias_gear_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP
XMGRP4 gear_ref_n bias_gear_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP
XMGRP5 gear_ref_n bias_gear_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP
XMGRP6 gear_ref_n bias_gear_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP
XMGRP7 gear_ref_n bias_gear_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP
XMGRP8 gear_ref_n bias_gear_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP
XMGDN gear_ref_n gear_ref_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 as=2.9 ad=2.32 ps=22.9 pd=18.32 $ eight 2 um fingers at 10 uA, as the gear sinks
XMGDP gear_ref_p gear_ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=31.2 l=0.5 nf=8 as=5.655 ad=4.524 ps=41.9 pd=33.52 $ eight 3.9 um fingers at 10 uA, as the gear sources
XMGDNOFF gear_ref_n gear_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ holds the gear sinks off outside the gear
XMGDPOFF gear_ref_p gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the gear sources off outside the gear
XMGDNEN gear_ref_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ and while disabled, when the gear diodes carry no current
XMGDPEN gear_ref_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMGDNEN

* PROPORTIONAL OUTPUT
* unit sources copy 10 uA, the gear source adds 630 uA
* The gear current is about 2.7 times the integral output's. With the filter's 3R/8 in the gear
* this keeps c1 close to its final value at the hand-over, so relock after a 1% step settles
* within 1 us from every lock point.
* widths trimmed in simulation so up and dn match at mid-window, the gear sources by two fingers
XMSNU_T sink_unit_t bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSNG_T sink_gear_t gear_ref_n vss vss sky130_fd_pr__nfet_01v8 w=126 l=0.5 nf=63 as=18.56 ad=18.56 ps=146.56 pd=146.56
XMSPU_T source_unit_t bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 nf=1 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMSPG_T source_gear_t gear_ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=257.4 l=0.5 nf=66 as=38.454 ad=37.323 ps=284.92 pd=276.54
* drain switches sized for a small drop at their current, the unit ones at the least width that
* passes 10 uA, because their channel charge reaches vtune at each edge
* pfet switches at l=0.25, since at l=0.15 they leak 0.14 nA/um at 27 C and 10 nA/um at 110 C
XMWNU_T vtune up_buffer sink_unit_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMWNG_T vtune up_gear sink_gear_t vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16
XMWPU_T vtune dn_b source_unit_t vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.25 nf=1 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
XMWPG_T vtune dn_gear_b source_gear_t vdd sky130_fd_pr__pfet_01v8 w=56 l=0.25 nf=8 as=10.15 ad=8.12 ps=72.9 pd=58.32
* idle unit current goes to a dump node held at vtune, so a unit source's drain does not move when
* it is steered and shares no charge with vtune; idle gear current goes to the rails
XMDNU_T dump_t up_b sink_unit_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMDNG_T vdd up_gear_b sink_gear_t vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16
XMDPU_T dump_t dn_dump source_unit_t vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.25 nf=1 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
XMDPG_T vss dn_gear source_gear_t vdd sky130_fd_pr__pfet_01v8 w=56 l=0.25 nf=8 as=10.15 ad=8.12 ps=72.9 pd=58.32

* INTEGRAL OUTPUT
* unit sources as in the proportional output, gear sources add 230 uA
XMSNU_C sink_unit_c bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSNG_C sink_gear_c gear_ref_n vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.5 nf=23 as=6.96 ad=6.96 ps=54.96 pd=54.96
XMSPU_C source_unit_c bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 nf=1 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMSPG_C source_gear_c gear_ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=93.6 l=0.5 nf=24 as=14.703 ad=13.572 ps=108.94 pd=100.56
XMWNU_C c1 up_buffer sink_unit_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMWNG_C c1 up_gear sink_gear_c vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58
XMWPU_C c1 dn_b source_unit_c vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.25 nf=1 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
XMWPG_C c1 dn_gear_b source_gear_c vdd sky130_fd_pr__pfet_01v8 w=21 l=0.25 nf=3 as=4.06 ad=4.06 ps=29.16 pd=29.16
XMDNU_C dump_c up_b sink_unit_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMDNG_C vdd up_gear_b sink_gear_c vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58
XMDPU_C dump_c dn_dump source_unit_c vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.25 nf=1 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
XMDPG_C vss dn_gear source_gear_c vdd sky130_fd_pr__pfet_01v8 w=21 l=0.25 nf=3 as=4.06 ad=4.06 ps=29.16 pd=29.16

* DUMP FOLLOWERS
* one an output, each an nfet and a pfet pair with tied outputs, so that one pair conducts over the
* widened window. In idle the unit source and sink cancel at the dump node, and in a pulse the
* follower takes the 10 uA of the side still dumping.
XMFBN follow_p ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMBIASN, on whatever en says
XMFBP follow_p follow_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as XMBIASP, the pfet tails' diode
XMFTN_T tail_n_t ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA, twice the diode
XMFN1_T mirror_p_t vtune tail_n_t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt, near weak inversion for gm and headroom
XMFN2_T dump_t dump_t tail_n_t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches XMFN1_T
XMFMP1_T mirror_p_t mirror_p_t vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt and wide for a low drop, so the nfet pair keeps its drain headroom at the window top
XMFMP2_T dump_t mirror_p_t vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches XMFMP1_T
XMFTP_T tail_p_t follow_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ 20 uA, twice a unit source
XMFP1_T mirror_n_t vtune tail_p_t vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt, twice the nfet pair for its mobility
XMFP2_T dump_t dump_t tail_p_t vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches XMFP1_T
XMFMN1_T mirror_n_t mirror_n_t vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt for the pfet pair's drain headroom at the window bottom
XMFMN2_T dump_t mirror_n_t vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches XMFMN1_T
XCDUMP_T dump_t vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pF, holds the node through a pulse and sets the dominant pole
XMFTN_C tail_n_c ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMFTN_T
XMFN1_C mirror_p_c c1 tail_n_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMFN1_T
XMFN2_C dump_c dump_c tail_n_c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMFN2_T
XMFMP1_C mirror_p_c mirror_p_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XMFMP1_T
XMFMP2_C dump_c mirror_p_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XMFMP2_T
XMFTP_C tail_p_c follow_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=1 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ as XMFTP_T
XMFP1_C mirror_n_c c1 tail_p_c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XMFP1_T
XMFP2_C dump_c dump_c tail_p_c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XMFP2_T
XMFMN1_C mirror_n_c mirror_n_c vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMFMN1_T
XMFMN2_C dump_c mirror_n_c vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMFMN2_T
XCDUMP_C dump_c vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ as XCDUMP_T

* WIRE LOADS
Cwire_vtune vtune vss 3f $ wire load estimate
Cwire_c1 c1 vss 3f $ wire load estimate
Cwire_dump_t dump_t vss 3f $ wire load estimate
Cwire_dump_c dump_c vss 3f $ wire load estimate
Cwire_bias_n bias_n vss 2f $ wire load estimate
Cwire_follow_p follow_p vss 2f $ wire load estimate
.ends fll_cp
