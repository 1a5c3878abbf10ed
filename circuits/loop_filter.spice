.subckt loop_filter vdd vss vtune c1 preset gear

* CONTROLS
* minimum inverters, gear and preset are slow logic levels
XMGEARP gear_b gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGEARN gear_b gear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPRESETP preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPRESETN preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ZERO RESISTOR
* eight 3.5 kohm segments of one width so 3R/8 tracks R
XR1 vtune tap1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.337
XR2 tap1 tap2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.337
XR3 tap2 tap3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.337
XR4 tap3 tap4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.337
XR5 tap4 tap5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.337
XR6 tap5 tap6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.337
XR7 tap6 tap7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.337
XR8 tap7 c1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.337

* GEAR SWITCH
* lvt transmission gate, because at ss, 1.71 V and -40 C a standard pair is about 5 kohm at
* mid-window with its pfet off. Placed on the c1 side so its junctions load C1 rather than vtune.
XMGEARSN tap3 gear c1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16 $ 90 ohm with the pfet at mid-window at tt, 290 ohm at ss, 1.71 V, -40 C
XMGEARSP tap3 gear_b c1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32 $ l=0.35 is the lvt pfet minimum, twice the nfet width for mobility

* CAPACITORS
* C1 of 23 pF as sixteen 1.44 pF plates
XC1A c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1B c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1C c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1D c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1E c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1F c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1G c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1H c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1I c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1J c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1K c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1L c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1M c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1N c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1O c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
XC1P c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.62 l=26.62
* C2 of 0.47 pF
XC2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=15.14 l=15.14

* PRESET DIVIDER
* two 10 kohm halves draw 90 uA only while preset is high
* pfet wide enough that both switches drop about the same, at l=0.25 for low leakage when off
XMDIVP top preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
XRTOP top mid vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.737
XRBOTTOM mid bottom vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.737
XMDIVN bottom preset vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98

* PRESET SWITCHES
* transmission gates about 1 kohm at mid-supply, small next to the 5 kohm divider
* pfet at l=0.25, because at l=0.15 it leaks nA from a floating mid at 110 C
XMSETTN vtune preset mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSETTP vtune preset_b mid vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
XMSETCN c1 preset mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSETCP c1 preset_b mid vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58

* WIRE LOADS
Cwire_vtune vtune vss 5f $ wire load estimate
Cwire_c1 c1 vss 5f $ wire load estimate
.ends loop_filter
