.subckt bias_gen vdd vss en ib_vco ib_buf ib_pump ib_cp vvar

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

* VARACTOR BIAS
* Switch at the top so mid and vvar sit low while disabled. The follower then lifts vvar when en rises, rather than the 0.5 uA sink pulling it down.
XMDIV divon en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* mid-supply divider, 4 uA
XRTOP divon mid vss sky130_fd_pr__res_xhigh_po w=0.5 l=50
XRBOT mid vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=50
* Follower body on vss like the varactor's, so vvar is mid less a threshold at Vsb = vvar.
* w=6 puts vvar at 0.30 V at tt
XMF vdd mid vvar vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* 0.5 uA sink, a sixteenth of XM1
XMK vvar ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* clears vvar while disabled, so every start is the same
XMVOFF vvar en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* decoupling, 0.8 pF
XCVAR vvar vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS
* routes to the other blocks, about 100 um each
Cwire_ib_vco ib_vco vss 15f
Cwire_ib_buf ib_buf vss 15f
Cwire_ib_pump ib_pump vss 15f
Cwire_ib_cp ib_cp vss 15f
Cwire_vvar vvar vss 15f
* gate line along the mirror row
Cwire_pgate pgate vss 5f

.ends bias_gen
