* demsspll analog top

.subckt sspll vdd vss ref_in clk_out ref_clk div32 fll_act band0 band1 band2 preset acquire gear
+ fll_clear en pump_en fll_en vtune realign

* BIAS
Xbias vdd vss en ib_vco ib_buf ib_pump ib_cp vvar0 vvar1 vvar2 vvar3 bias_gen

* OSCILLATOR
Xcore vdd vss en p n ib_vco vco_core
Xbank p n vtune band0 band1 band2 vvar0 vvar1 vvar2 vvar3 vss vco_bank
Xcoil p n vss coil

* CLOCK PATH
Xbuf vdd vss p n clk_out clk_div ib_buf clk_buf
* realign holds the chain at 3 of its 32 counts, so div32 rises on the 29th VCO edge after it falls
Xdiv2 vdd vss clk_div div2 realign div_tspc
Xdiv4 vdd vss div2 div4 realign div_tspc
Xdiv32 vdd vss div4 div32 realign div8

* SUB-SAMPLING LOOP
Xref vdd vss ref_in ref_clk samp samp_b gate ref_buf
Xsampler p n samp samp_b sp sn vss sampler
Xpump vdd vss sp sn gate pump_en gear vtune ib_pump gm_pump
Xfilter vdd vss vtune c1 preset gear loop_filter

* HELPER LOOP
Xpfd vdd vss ref_clk div32 up dn acquire fll_act fll_clear realign pfd_dz
Xcp vdd vss up dn fll_en gear vtune c1 ib_cp fll_cp
.ends sspll
