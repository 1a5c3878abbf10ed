* Behavioural stand-ins of the leaf blocks, for closing the loop before the transistors.
* The loop bench swaps a block for its stand-in only on request. Never part of the product.

.model sb_adc adc_bridge(in_low=0.9 in_high=0.9)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model sb_dff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=15p fall_delay=15p)
.model sb_inv d_inverter(rise_delay=5p fall_delay=5p)
.model sb_and d_and(rise_delay=5p fall_delay=5p)
.model sb_delay250 d_buffer(rise_delay=250p fall_delay=250p)
.model sb_delay350 d_buffer(rise_delay=350p fall_delay=350p)
.model sb_delay4n d_buffer(rise_delay=4.35n fall_delay=4.35n)
.model sb_switch sw vt=0.9 vh=0.01 ron=300 roff=1e12
.model sb_bank sw vt=0.9 vh=0.01 ron=1 roff=1e12

.subckt bias_gen vdd vss en ib_vco ib_buf ib_pump ib_cp vvar
Ivco vdd ib_vco 20u
Ibuf vdd ib_buf 20u
Ipump vdd ib_pump 5u
Icp vdd ib_cp 10u
Vvar vvar_source vss 0.3
Rvar vvar_source vvar 10k
.ends bias_gen

* tanh negative conductance sized for 0.8 V differential peak across 402 ohm
.subckt vco_core vdd vss en p n ib_vco
Rib ib_vco vss 30k
Bneg p n I = -1.56m * tanh(V(p, n) / 0.1) * (V(en) > 0.9 ? 1 : 0)
Vcm cm vss 0.9
Rcmp p cm 10k
Rcmn n cm 10k
.ends vco_core

* 1.217 pF differential at code 3 and 0.9 V, 36 fF a code step, 70 fF/V
.subckt vco_bank p n vtune b0 b1 b2 vbias vss
Cfixed p n 1.009p
Sb0 p b0p b0 vss sb_bank
Cb0 b0p n 36f
Sb1 p b1p b1 vss sb_bank
Cb1 b1p n 72f
Sb2 p b2p b2 vss sb_bank
Cb2 b2p n 144f
Ctune p n C = '0.1p + 69.6f * (V(vtune) - 0.9)'
Rvt vtune vss 1e12
.ends vco_bank

.subckt clk_buf vdd vss p n clk_out clk_div ib_buf
Rib ib_buf vss 30k
Bout out_drive vss V = 0.9 + 0.9 * tanh(20 * V(p, n))
Rout out_drive clk_out 50
Bdiv div_drive vss V = 0.9 + 0.9 * tanh(20 * V(p, n))
Rdiv div_drive clk_div 50
.ends clk_buf

.subckt div_tspc vdd vss clk q
Aclk [clk] [dclk] sb_adc
Aff dqb dclk NULL NULL dq dqb sb_dff
Aq [dq] [q] sb_dac
.ends div_tspc

.subckt div8 vdd vss clk div32
Aclk [clk] [d1] sb_adc
Aff1 q1b d1 NULL NULL q1 q1b sb_dff
Aff2 q2b q1b NULL NULL q2 q2b sb_dff
Aff3 q3b q2b NULL NULL q3 q3b sb_dff
Aq [q3] [div32] sb_dac
.ends div8

* samp is the first 250 ps after the rising edge, gate runs from 350 ps to 4.35 ns
.subckt ref_buf vdd vss ref_in ref_clk samp gate
Aref [ref_in] [dref] sb_adc
Adelay dref dref250 sb_delay250
Ainv dref250 dref250b sb_inv
Aand [dref dref250b] dsamp sb_and
Adelay350 dref dref350 sb_delay350
Adelay4n dref dref4n sb_delay4n
Ainv4n dref4n dref4nb sb_inv
Aand2 [dref350 dref4nb] dgate sb_and
Aout [dref dsamp dgate] [ref_clk samp gate] sb_dac
.ends ref_buf

.subckt sampler p n samp sp sn vss
Sp p sp samp vss sb_switch
Sn n sn samp vss sb_switch
Cp sp vss 20f
Cn sn vss 20f
.ends sampler

* 2.5 uS while the gate is high gives 1.0 uS over the reference period
.subckt gm_pump vdd vss sp sn gate en gear out ib_pump
Rib ib_pump vss 100k
Bout vss out I = 2.5u * (V(gear) > 0.9 ? 16 : 1) * V(sp, sn) * (V(gate) > 0.9 ? 1 : 0) * (V(en) > 0.9 ? 1 : 0)
.ends gm_pump

.subckt loop_filter vdd vss vtune c1 preset gear
Rzero vtune c1 28k
Cint c1 vss 23p
Cpole vtune vss 0.47p
.ends loop_filter

* silent in track: the helper stays inside its dead zone once the divider is aligned
.subckt pfd_dz vdd vss ref div32 up dn acquire fll_act clear
Rup up vss 1k
Rdn dn vss 1k
Ract fll_act vss 1k
.ends pfd_dz

.subckt fll_cp vdd vss up dn en gear vtune c1 ib_cp
Rib ib_cp vss 100k
.ends fll_cp

.subckt coil p n vss
Lcoil p mid 2n
Rcoil mid n 4
Cp p vss 40f
Cn n vss 40f
.ends coil
