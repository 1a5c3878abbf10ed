* Switched MIM bank and sectioned varactor
.subckt vco_bank p n vtune b0 b1 b2 vvar0 vvar1 vvar2 vvar3 vss

* FIXED TANK CAPACITANCE
XCF p n sky130_fd_pr__cap_mim_m3_1 w=19.06 l=19.06 $ 738 fF, trimmed with the bank units for about 1.2% above 3.28 GHz at ss and 1.1% below 3.12 GHz at ff

* BANK BIT 0
XC0p p s0p sky130_fd_pr__cap_mim_m3_1 w=7.86 l=7.86 $ 128 fF a side gives a step near 2.1 percent
XC0n n s0n sky130_fd_pr__cap_mim_m3_1 w=7.86 l=7.86 $ 128 fF a side gives a step near 2.1 percent
XS0p s0p b0 vss vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 as=7.83 ad=6.264 ps=56.9 pd=45.52 $ section Q near 19 with the 128 fF capacitor
XS0n s0n b0 vss vss sky130_fd_pr__nfet_01v8 w=43.2 l=0.15 nf=8 as=7.83 ad=6.264 ps=56.9 pd=45.52 $ section Q near 19 with the 128 fF capacitor

* BANK BIT 1
XC1p p s1p sky130_fd_pr__cap_mim_m3_1 w=7.86 l=15.72 $ twice bit 0
XC1n n s1n sky130_fd_pr__cap_mim_m3_1 w=7.86 l=15.72 $ twice bit 0
XS1p s1p b1 vss vss sky130_fd_pr__nfet_01v8 w=86.4 l=0.15 nf=16 as=14.09 ad=12.53 ps=102.4 pd=91.04 $ twice bit 0
XS1n s1n b1 vss vss sky130_fd_pr__nfet_01v8 w=86.4 l=0.15 nf=16 as=14.09 ad=12.53 ps=102.4 pd=91.04 $ twice bit 0

* BANK BIT 2
XC2p p s2p sky130_fd_pr__cap_mim_m3_1 w=15.72 l=15.72 $ four times bit 0
XC2n n s2n sky130_fd_pr__cap_mim_m3_1 w=15.72 l=15.72 $ four times bit 0
XS2p s2p b2 vss vss sky130_fd_pr__nfet_01v8 w=172.8 l=0.15 nf=32 as=26.62 ad=25.06 ps=193.5 pd=182.1 $ four times bit 0
XS2n s2n b2 vss vss sky130_fd_pr__nfet_01v8 w=172.8 l=0.15 nf=32 as=26.62 ad=25.06 ps=193.5 pd=182.1 $ four times bit 0

* VARACTOR
* Four sections with source and drain biases 0.2 V apart. Their C-V steps overlap, so the
* slope over the lock range is set by the spacing and the section sizes rather than by the
* steepness of inversion, which changes with temperature. The tank swing at the section nodes
* (about 0.4 V peak) already spreads each step over most of the window, so the two inner
* sections are small and only fill the dip between the outer two, and the outer sections
* carry the ends of the lock range.
* The feeds of the outer sections give them a 15 ns time constant with their coupling MIM, so
* the coupling corner sits near 10 MHz, above the loop bandwidth, and the feeds of a side load
* the tank about as much as one 5 kohm resistor.

* SECTION 0, LOWEST BIAS
XCV0p p v0p sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3 $ 1.28 pF, 5.5 times the section maximum
XCV0n n v0n sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3 $ 1.28 pF, 5.5 times the section maximum
XV0p v0p vtune v0p vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 as=5.8 ad=5.8 ps=42.9 pd=42.9 $ 18 um2 carries the low end of the lock range
XV0n v0n vtune v0n vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 as=5.8 ad=5.8 ps=42.9 pd=42.9 $ 18 um2 carries the low end of the lock range
XR0p vvar0 v0p vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.37 $ 9.9 kohm
XR0n vvar0 v0n vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.37 $ 9.9 kohm

* SECTION 1
XCV1p p v1p sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, 5.5 times the section maximum
XCV1n n v1n sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, 5.5 times the section maximum
XV1p v1p vtune v1p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.5 um2 fills the middle
XV1n v1n vtune v1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.5 um2 fills the middle
XR1p vvar1 v1p vss sky130_fd_pr__res_xhigh_po w=0.35 l=24.4 $ 180 kohm, light load on the tank
XR1n vvar1 v1n vss sky130_fd_pr__res_xhigh_po w=0.35 l=24.4 $ 180 kohm, light load on the tank

* SECTION 2
XCV2p p v2p sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, 5.5 times the section maximum
XCV2n n v2n sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 35 fF, 5.5 times the section maximum
XV2p v2p vtune v2p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.5 um2 fills the middle
XV2n v2n vtune v2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.5 um2 fills the middle
XR2p vvar2 v2p vss sky130_fd_pr__res_xhigh_po w=0.35 l=24.4 $ 180 kohm, light load on the tank
XR2n vvar2 v2n vss sky130_fd_pr__res_xhigh_po w=0.35 l=24.4 $ 180 kohm, light load on the tank

* SECTION 3, HIGHEST BIAS
XCV3p p v3p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1.01 pF, 5.5 times the section maximum
XCV3n n v3n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1.01 pF, 5.5 times the section maximum
XV3p v3p vtune v3p vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 as=5.22 ad=5.22 ps=38.61 pd=38.61 $ 16 um2 carries the high end of the lock range
XV3n v3n vtune v3n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 as=5.22 ad=5.22 ps=38.61 pd=38.61 $ 16 um2 carries the high end of the lock range
XR3p vvar3 v3p vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.76 $ 12.6 kohm
XR3n vvar3 v3n vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.76 $ 12.6 kohm

* WIRE LOADS
Cwire_vtune vtune vss 5f $ wire load estimate, gate line along four sections
Cwire_vvar0 vvar0 vss 2f $ wire load estimate
Cwire_vvar1 vvar1 vss 2f $ wire load estimate
Cwire_vvar2 vvar2 vss 2f $ wire load estimate
Cwire_vvar3 vvar3 vss 2f $ wire load estimate
.ends vco_bank
