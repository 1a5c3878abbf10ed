* Switched MIM bank and coupled varactor
.subckt vco_bank p n vtune b0 b1 b2 vbias vss
* FIXED TANK CAPACITANCE
* 0.85 pF differential brings the tank to 1.24 pF
XCF p n sky130_fd_pr__cap_mim_m3_1 w=20.48 l=20.48
* BANK BIT 0
* 86 fF a side gives a 1.45 percent step after the switch off-capacitance
XC0p p s0p sky130_fd_pr__cap_mim_m3_1 w=6.42 l=6.42
XC0n n s0n sky130_fd_pr__cap_mim_m3_1 w=6.42 l=6.42
* 30 um keeps the section Q near 20 when on
XS0p s0p b0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74
XS0n s0n b0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74
* BANK BIT 1
XC1p p s1p sky130_fd_pr__cap_mim_m3_1 w=6.42 l=13
XC1n n s1n sky130_fd_pr__cap_mim_m3_1 w=6.42 l=13
XS1p s1p b1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 as=10.15 ad=8.7 ps=74.06 pd=63.48
XS1n s1n b1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 as=10.15 ad=8.7 ps=74.06 pd=63.48
* BANK BIT 2
XC2p p s2p sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC2n n s2n sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XS2p s2p b2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.85 ad=17.4 ps=137.5 pd=127
XS2n s2n b2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.85 ad=17.4 ps=137.5 pd=127
* VARACTOR
* Coupling MIM of 1.2 pF is over five times the 190 fF varactor maximum
XCVp p vp sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
XCVn n vn sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
* 22 um2 of gate sets the tuning span
XVp vp vtune vp vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=11 as=6.96 ad=6.96 ps=51.48 pd=51.48
XVn vn vtune vn vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=11 as=6.96 ad=6.96 ps=51.48 pd=51.48
* 20 kohm bias feed keeps the coupling corner near 6 MHz, well above the loop bandwidth
XRVp vbias vp vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.7
XRVn vbias vn vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.7

* WIRE LOADS
Cwire_vtune vtune vss 3f $ wire load estimate
Cwire_vbias vbias vss 2f $ wire load estimate
.ends vco_bank
