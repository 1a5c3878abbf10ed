* Current-reuse class-B/C core with common-mode and amplitude loops
.subckt vco_core vdd vss en p n ib_vco
* ENABLE
XEIp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic inverter
XEIn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ logic inverter
XEN ib_vco enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ shorts the bias diode when off
* Holding cm high while off turns the class-C PMOS off and starts the amplitude loop at full bias
XEC cm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small switch on a slow node
* BIAS MIRROR
XMD ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA reference diode
XMT tail ib_vco vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 as=8.7 ad=7.25 ps=64.06 pd=52.9 $ 25 times for 0.5 mA
* CLASS-B PAIR
XMB1 p n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74 $ start-up gm with 0.25 mA each
XMB2 n p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74 $ start-up gm with 0.25 mA each
* CLASS-C PAIR
XMCP p gpc vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.85 ad=17.4 ps=137.5 pd=127 $ 0.9 V source-gate drop at the regulated current
XMCN n gnc vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74 $ 24 um keeps the regulated bias off the fold of the class-C amplitude curve
XCCP n gpc sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 $ 1.1 pF is five times the PMOS gate
XCCN p gnc sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF is five times the NMOS gate
XRGN gn gnc vss sky130_fd_pr__res_xhigh_po w=0.7 l=0.7 $ 2 kohm keeps the gate bias from squegging
* COMMON-MODE LOOP
* The class-C PMOS gate takes the tank DC level, so the PMOS sets the level its own current needs
XRSP p cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=27 $ 200 kohm sense
XRSN n cm vss sky130_fd_pr__res_xhigh_po w=0.35 l=27 $ 200 kohm sense
XRGP cm gpc vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.7 $ 20 kohm isolates the gate
* PEAK DETECTOR
XPD1 vdd p pk vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ wide for a small peak error
XPD2 vdd n pk vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ wide for a small peak error
* A 30 mV ripple widens the conduction angle and keeps the detector offset small
XCPK pk vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF
* 20 uA through 14 kohm sets the 0.4 V single-ended target with the detector offset
XROF pk pkd vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.95 $ 14 kohm
XPS pkd ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA
XPR vdd cmr rp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ replica of the detector at the tank DC level
* A separate light midpoint gives the replica the tank DC level without the gate network lag
XRRP p cmr vss sky130_fd_pr__res_xhigh_po w=0.35 l=27 $ 200 kohm sense
XRRN n cmr vss sky130_fd_pr__res_xhigh_po w=0.35 l=27 $ 200 kohm sense
XRS rp ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA replica current
* AMPLITUDE LOOP
XBN bp ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 20 uA
XBP bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS bias diode
XAT amt bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 40 uA tail
XA1 vss pkd amt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ wide low threshold pair steers fully in 0.1 V at inputs down to 0.05 V
XA2 ad rp amt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ wide low threshold pair steers fully in 0.1 V at inputs down to 0.05 V
XAD ad ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror input
XAS gn ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sinks up to 40 uA from gn
* With no swing gn rises toward 40 uA times 40 kohm, well above threshold at every corner
XAU gn bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 40 uA starts the slow-cold corner
XRGD gn vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.4 $ 40 kohm
XCGN gn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF sets the dominant pole of the amplitude loop

* WIRE LOADS
Cwire_p p vss 5f $ tank wiring estimate
Cwire_n n vss 5f $ tank wiring estimate
Cwire_gn gn vss 2f $ wire load estimate
.ends vco_core
