* =============================================================================
* pll.spice                Alrix analog core, every block as transistors
* =============================================================================

.subckt pll_core vdd vss ref_in ref ref_det out_3g2 out_1g6 fb tap400 late cmp
+ band4 band3 band2 band1 band0 amp4 amp3 amp2 amp1 amp0 pump2 pump1 pump0 preset cp_en bias_en prebias
+ tap800 preset_low preset_high

* -----------------------------------------------------------------------------
* Logic outputs into the analog blocks
* -----------------------------------------------------------------------------

xbb4  b4       band4       vdd vss sg13g2_buf_1
xbb3  b3       band3       vdd vss sg13g2_buf_1
xbb2  b2       band2       vdd vss sg13g2_buf_1
xbb1  b1       band1       vdd vss sg13g2_buf_1
xbb0  b0       band0       vdd vss sg13g2_buf_1
xba4  a4       amp4        vdd vss sg13g2_buf_1
xba3  a3       amp3        vdd vss sg13g2_buf_1
xba2  a2       amp2        vdd vss sg13g2_buf_1
xba1  a1       amp1        vdd vss sg13g2_buf_1
xba0  a0       amp0        vdd vss sg13g2_buf_1
xbp2  p2       pump2       vdd vss sg13g2_buf_1
xbp1  p1       pump1       vdd vss sg13g2_buf_1
xbp0  p0       pump0       vdd vss sg13g2_buf_1
xbpr  pre      preset      vdd vss sg13g2_buf_1
xbpl  pre_low  preset_low  vdd vss sg13g2_buf_1
xbph  pre_high preset_high vdd vss sg13g2_buf_1
xbce  en_cp    cp_en       vdd vss sg13g2_buf_1
xbbe  en_bias  bias_en     vdd vss sg13g2_buf_1
xbpb  pre_cp   prebias     vdd vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Reference, bias and oscillator
* -----------------------------------------------------------------------------

xref   vdd vss ref_in ref ref_det ref_buf
xbias  vdd vss en_bias ib_tail ib_cp ib_cml ib_cmp ic_bias
xvco   vdd vss vctrl outp outn b4 b3 b2 b1 b0 a4 a3 a2 a1 a0 ib_tail ib_cmp ref cmp vco

* -----------------------------------------------------------------------------
* Dividers and output buffers
* -----------------------------------------------------------------------------

xdiv2  vdd vss outp outn d2p d2n ib_cml div2
xc2c3  vdd vss outp outn out_3g2 c2c
xc2c1  vdd vss d2p d2n out_1g6 c2c
xtspc  vdd vss out_1g6 fb tap400 tap800 tspc_div16

* -----------------------------------------------------------------------------
* Detector, pump and filter
* -----------------------------------------------------------------------------

xpfd   vdd vss ref_det fb up upb dn dnb en_cp win_up win_dn pfd
xwin   vdd vss win_up win_dn ref_det late lock_window
xcp    vdd vss up upb dn dnb ib_cp p2 p1 p0 pre_cp cp_out cp
xlf    vdd vss cp_out vctrl pre pre_low pre_high loop_filter

.ends pll_core
