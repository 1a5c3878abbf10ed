.subckt bias_gen vdd vss en ib_vco ib_buf ib_pump ib_cp vvar0 vvar1 vvar2 vvar3

* ENABLE
* minimum inverter, en is a logic level
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* REFERENCE
* Vgs of XM1 at 10 uA across XRREF sets the unit of every mirror
* l=2 nfet whose Vgs falls with temperature about as fast as the resistor
XM1 loop ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* lvt and wide, so pgate stays above ref at 1.71 V
XM2 pgate loop ref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* 69 kohm for 10 uA
XRREF ref vss vss sky130_fd_pr__res_xhigh_po w=1 l=32.5
* two 5 uA fingers like every output, lvt for headroom above XM2
XMP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
XMP2 loop pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58

* START-UP
* weak long pull-up, 1.4 uA while enabled
XMSU kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* overcomes XMSU once ref holds a Vgs
XMSD kick ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* holds kick low while disabled
XMSE kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Pulls pgate into ref rather than vss, so its own current lifts ref and shuts it off.
XMS pgate kick ref vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* POWER-DOWN
* pgate to vdd turns every mirror off
XMOFFP pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* loop to vss holds XM2 off
XMOFFN loop en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* OUTPUT MIRRORS
* 4 um fingers of 5 uA, l=2 for output resistance
XMVCO ib_vco pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16
XMBUF ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16
XMCP ib_cp pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* A lone finger runs 5% above one of a pair in the model, so 3.8 um.
XMPUMP ib_pump pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.8 l=2 nf=1 as=1.102 ad=1.102 ps=8.18 pd=8.18

* VARACTOR BIASES
* The string runs on a copy of the reference current, so the taps follow that current times the
* string and not vdd. While disabled the copy is off and the string holds every tap at vss, and
* the followers lift the outputs when en rises.
* The copy is taken off pgate rather than ref, because an nfet's slope would multiply ref's own
* small drift with the supply. The top tap leaves the string's source only 0.2 to 0.35 V, too
* little for a copy off pgate, so the current is folded into a wide pmos pair of its own.
XMVP vfold pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=4 nf=2 as=1.914 ad=0.957 ps=14.36 pd=7.18 $ 4 uA, sets the taps at tt, l=4 for output resistance
XMVND vfold vfold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ l=4 for output resistance in XMVN
XMVN vgate vfold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ a copy of XMVND
XMVD vgate vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ near weak inversion at 4 uA, so it saturates at 0.2 V
XMVAR tap3 vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ a copy of XMVD
* vgate to vdd holds the string off
XMVOFF vgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* string start-up
* XMVN alone takes about 100 ns to pull vgate down after enable, so vgate is also pulled down
* while tap3 is still low.
XMVKP vkick tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, so vkick falls with tap3 well below its level
XMVKN vkick tap3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ outruns XMVKP from about 0.6 V
XMVK vgate vkick vgoff vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, since a stronger pull lifts the outputs past their level and their sinks kick ref
XMVKE vgoff en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ off while disabled, so it never fights XMVOFF

* tap string, 4 uA
XRS3 tap3 tap2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=12.95 $ 60 kohm, one 0.2 V output step
XRS2 tap2 tap1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=13.3 $ 62 kohm, one 0.2 V output step
XRS1 tap1 tap0 vss sky130_fd_pr__res_xhigh_po w=0.5 l=15.3 $ 71 kohm, one 0.2 V output step
XRS0 tap0 vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=36.3 $ 168 kohm

* Followers have their body on vss like the varactors, so every output is its tap less a
* threshold taken at the same source level as the section it biases.
* 20 uA each holds the outputs near 2.5 kohm. A falling vtune draws about 16 uA from each outer
* output through the section feeds, and at 10 uA that sagged vvar0 by 32 mV at ff.
XMF0 vdd tap0 vvar0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ near threshold at 20 uA, the density of the first cut
XMF1 vdd tap1 vvar1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ near threshold at 20 uA, the density of the first cut
XMF2 vdd tap2 vvar2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ near threshold at 20 uA, the density of the first cut
XMF3 vdd tap3 vvar3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ near threshold at 20 uA, the density of the first cut
XMK0 vvar0 ref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ 20 uA, twice XM1
XMK1 vvar1 ref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ 20 uA, twice XM1
XMK2 vvar2 ref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ 20 uA, twice XM1
XMK3 vvar3 ref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ 20 uA, twice XM1
* clear the outputs while disabled, so every start is the same
XMVOFF0 vvar0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMVOFF1 vvar1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMVOFF2 vvar2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMVOFF3 vvar3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* decoupling for the tank's common-mode second harmonic that the feeds carry
XCVAR0 vvar0 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
XCVAR1 vvar1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
XCVAR2 vvar2 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
XCVAR3 vvar3 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF

* WIRE LOADS
* routes to the other blocks, about 100 um each
Cwire_ib_vco ib_vco vss 15f
Cwire_ib_buf ib_buf vss 15f
Cwire_ib_pump ib_pump vss 15f
Cwire_ib_cp ib_cp vss 15f
Cwire_vvar0 vvar0 vss 15f
Cwire_vvar1 vvar1 vss 15f
Cwire_vvar2 vvar2 vss 15f
Cwire_vvar3 vvar3 vss 15f
* gate line along the mirror row
Cwire_pgate pgate vss 5f
Cwire_vgate vgate vss 5f

.ends bias_gen
