* Current-reuse class-B/C core with common-mode and amplitude loops
.subckt vco_core vdd vss en p n ib_vco
* ENABLE
XEIp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic inverter
XEIn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ logic inverter
XEN ib_vco enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ shorts the bias diode when off
* Holding cm high while off keeps the class-C PMOS off
XEC cm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small switch on a slow node

* BIAS MIRROR
XMD ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA reference diode
XMT tail ib_vco vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 as=18.85 ad=17.4 ps=138.12 pd=126.96 $ 60 times for 1.2 mA, Gm.Rp of 1.5 in band 7 with band 0's regulated bias at every crossing

* CLASS-B PAIR
* Low threshold, so the tail keeps its headroom at ss, 1.71 V and -40 C. With the standard device
* the tail fell into triode there once the class-C gates were regulated below threshold, and the
* swing collapsed after a step to the lowest band.
XMB1 p n tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 $ near weak inversion at 0.5 mA for the most gm
XMB2 n p tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 $ near weak inversion at 0.5 mA for the most gm

* CLASS-C PAIR
XMCP p gpc vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.85 ad=17.4 ps=137.5 pd=127 $ 0.9 V source-gate drop at the regulated current
XMCN n gnc vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74 $ 24 um keeps the regulated bias off the fold of the class-C amplitude curve
XCCP n gpc sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 $ 1.1 pF is five times the PMOS gate
XCCN p gnc sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF is five times the NMOS gate
XRGN gn gnc vss sky130_fd_pr__res_xhigh_po w=0.7 l=0.7 $ 2 kohm keeps the gate bias from squegging

* COMMON-MODE LOOP
* The class-C PMOS gate takes the tank DC level, so the PMOS sets the level its own current needs.
* The gate's DC follows through the feed and the 1.1 pF coupling capacitor, so the feed sets how
* fast the tank level settles. Both loops move the same stack, so this one must settle well
* inside the amplitude loop. With a 44 ns feed the swing rang for 100 ns after a band change and
* band 0 held a limit cycle at ff with vtune near the top. The feed resistors are wide and long,
* because a short narrow xhigh_po let the operating point at sf settle with the tank at -1.1 V.
XRSP p cm vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.73 $ 2 kohm, 2.6 ns with the coupling capacitor
XRSN n cm vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.73 $ 2 kohm, with the gate path costs 10% of the tank's Q
XRGP cm gpc vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.7 $ 1.3 kohm isolates the gate
* 75 uA through the 2.3 kohm feed lifts the tank by about 0.17 V. At ss, 1.71 V and -40 C this
* keeps the class-B tail, the detector sinks and the error pair out of triode.
XGS gpc ib_vco vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=1 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ 75 uA, 3.75 times the bias diode

* PEAK DETECTOR
XPD1 vdd p pk vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ wide for a small peak error
XPD2 vdd n pk vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ wide for a small peak error
* A 30 mV ripple widens the conduction angle and keeps the detector offset small
XCPK pk vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF
* 20 uA through 14 kohm sets the 0.4 V single-ended target with the detector offset
XROF1 pk pkm vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.115 $ 8 kohm, start tap near 60% of the target
XROF2 pkm pkd vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.844 $ 6 kohm
XPS pkd ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA
* The replica runs at the current density of the two detectors with no swing, so pk equals rp
* until the tank oscillates.
XPR vdd cmr rp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 as=5.8 ad=4.64 ps=42.32 pd=34.32 $ twice one detector
* A separate light midpoint gives the replica the tank DC level without the gate network lag
XRRP p cmr vss sky130_fd_pr__res_xhigh_po w=0.35 l=27 $ 200 kohm sense
XRRN n cmr vss sky130_fd_pr__res_xhigh_po w=0.35 l=27 $ 200 kohm sense
XRS rp ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA replica current

* ERROR AMPLIFIER
* The envelope integrates the class-C bias error, so the controller must be proportional near
* crossover. The pair is degenerated and drives a series R-C whose zero lies below crossover at
* ff and -40 C, where the plant gain is highest.
XBN bp ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA
XBP bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS bias diode
XAT1 sa1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA tail keeps the pair linear with the lighter degeneration
XAT2 sa2 bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA tail keeps the pair linear with the lighter degeneration
XA1 a1 pkd sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ low threshold for inputs near 0.2 V at ss and -40 C
XA2 ad rp sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ low threshold for inputs near 0.2 V at ss and -40 C
XRDG sa1 sa2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.08 $ 15 kohm, twice the gm of the 30 kohm pair, carries no current at balance
* Both halves end in equal diodes, so the pair has no systematic offset
XAD ad ad vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low diode voltage leaves the pair in saturation
XAD1 a1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low diode voltage leaves the pair in saturation
XAS1 ap a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copies the first half
XAP ap ap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror input
XAQ gn ap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sources into gn
XAS gn ad vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sinks from gn

* LOOP FILTER
XRZ gn gz vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.97 $ 7 kohm keeps the proportional gain and moves the pole of gn above 50 MHz
XCGN gz vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ 1.4 pF, so the swing returns within 160 ns of a step to band 7 at ss and -40 C
XGR gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties the filter while off
XGR2 gz enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties the filter while off

* START PRESET
* While the tank has under about 60% of its regulated swing, 40 uA runs through a replica
* diode and a follower lifts the integrator to about the class-C bias the tank will need. The tank
* then starts near its final bias. Charging gn through RZ instead left gz far below that bias when
* the boost stopped, so the swing overshot, collapsed and rebuilt before it settled.
XUT su bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 40 uA tail
XU1 b1 pkm su vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ as the error pair
XU2 vss rp su vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ as the error pair
XTH b1 ib_vco vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 10 uA threshold holds the switch off in regulation
XBS bq b1 bs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 as=1.16 ad=2.32 ps=8.58 pd=17.16 $ switch
XBL bs ib_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 40 uA
XBP2 bq bq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ mirror input
XBQ pre bq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ sources into the replica
* The replica runs in strong inversion, so its level rises from ff to ss as the class-C bias does,
* though by less. The class-B pair starts the tank on its own at every corner, so the preset only
* shortens the climb to the regulated swing, and the error amplifier takes gz the rest of the way.
XPB pre pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 0.5/0.5 at 40 uA sets the preset level
XPF vdd pre gz vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ wide so gz reaches the preset in about 30 ns, off once pre falls

* WIRE LOADS
Cwire_p p vss 5f $ tank wiring estimate
Cwire_n n vss 5f $ tank wiring estimate
Cwire_gn gn vss 2f $ wire load estimate
Cwire_gz gz vss 2f $ wire load estimate
.ends vco_core
