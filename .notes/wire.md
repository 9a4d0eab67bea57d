# Wire-load estimates scaled from the drawn divider (branch wt-wire)

Worktree /work/wt-wire, branch wt-wire, based on main ea20772 (the branch was started on 5c1435b and rebased;
main had moved only in doc/design_review.rst). "Before" runs used /work/wt-wire-before, a detached clean checkout
of main ea20772, built with `make netlist layout cosim logic-bench`, removed at the end. Commits: 852ead5 (wire
loads), a1e39cf (amp_det coupling capacitors), 58826fb (lock window RC capacitors), 719f80e (band_bank note).
`make netlist` regenerated every leaf; pytest gave 302 passed; the fault patches loop_filter and output_buffer
still apply. Section 11: main has since moved to f1fa7ee.

## 1. Extracted divider, per net

From build/layout/div2.spice (`make layout`, capacitance only) with the routed metal length of each net read
from the node records of build/layout/div2.ext (half the perimeter of each metal layer, poly excluded, 0.005 um
units). Totals count every capacitor on the net, to vss and to other nets.

| div2 net | Extracted (fF) | Old schematic estimate (fF) | Ratio | Routed metal (um) | fF/um |
|---|---|---|---|---|---|
| mn | 31.27 | 3 | 10.4 | 149.9 | 0.209 |
| mp | 28.03 | 3 | 9.3 | 130.1 | 0.215 |
| outp | 28.97 | 3 | 9.7 | 115.6 | 0.251 |
| outn | 23.90 | 3 | 8.0 | 119.4 | 0.200 |
| ckp | 11.75 | 2 | 5.9 | 76.1 | 0.154 |
| ckn | 10.08 | 2 | 5.0 | 67.0 | 0.150 |
| inp / inn | 2.18 / 2.30 | 2 | 1.1 | 2.8 (cap tab only) | |
| ib_cml | 20.91 | none | | 89.5 | 0.234 |
| master_track / slave_track | 13.02 / 12.82 | none | | 63.3 | 0.20 |
| master_hold / slave_hold | 12.45 / 12.26 | none | | 53.3 | 0.23 |
| master_tail / slave_tail | 9.69 / 9.63 | none | | 56.6 | 0.17 |
| vcm | 5.85 | none | | 48.2 | 0.12 |

The ratio on the latch outputs (8 to 10) comes from length, not from a high rate per um: mn carries 150 um of
metal in a 28 um wide cell because every finger strip and gate contact is stubbed to a Metal3 spine. The rate is
0.15 to 0.25 fF/um, close to the 0.173 fF/um that the stock OpenROAD platform uses for sg13g2 signal wires
($FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl). The estimates were therefore scaled by length, net by net:

- 0.21 fF/um (div2 mn) for routes among neighbouring tracks inside a cell, strips and gate contacts included;
- 0.15 fF/um (div2 ckp) for routes running alone on upper metal, between blocks or groups;
- 0.23 fF/um (div2 ib_cml) for bias lines running over gate rows (across the oscillator);
- 2.2 fF for each cap_cmim bottom plate (div2 inp) and 1.3 fF for each top plate (ckp's TopMetal1 tab).

Length rule, checked against div2 (mn: 8 strips x 5.5 + 16 gates x 3 + 58 um of bridge, cap and load = 150 um;
master_tail: 8 strips x 7.5 = 60 um against 56.6 extracted): a strip counts its finger width and 3.5 um, a gate
contact 3 um, plus the route between groups. Block-to-block routes assume the oscillator, bank, tail DAC,
amp_det and dividers on one side with ic_bias beside them, and the pump, filter, detector, lock window and logic
on the other, 250 to 300 um apart.

Values are rounded to 1 fF below 20 fF, to 5 fF below 100 fF and to 10 fF above.

## 2. Table of estimates

Old and new estimate for every wire load of the ten cells (commit 852ead5 and a1e39cf). "none" is a net that
had no estimate and gets one now because its wire is not negligible beside the node's own capacitance. Nets not
listed carry no estimate, for the reasons in section 3.

| Cell | Net | Old (fF) | New (fF) | Extracted net it follows | Route counted |
|---|---|---|---|---|---|
| vco_core | outp | 10 | 150 | mn 0.21/um, ckp 0.15/um | pair drains and gates 504 um, coil, coupling caps, bank and buffer inputs 300 um |
| vco_core | outn | 10 | 150 | mn 0.21/um, ckp 0.15/um | as outp |
| vco_core | tail | 10 | 130 | mn 0.21/um, ckp 0.15/um | 66 source strips of the pair 591 um, 50 um to tail_dac |
| vco_core | vctrl | 50 | 200 | mn 0.21/um | 160 strips of the 32 varactor units 940 um; 3.6 % of CCTL's 5 pF |
| vco_core | gate_high_p | 20 | 40 | mn 0.21/um, ckp 0.15/um, plate tabs (inp, ckp) | 44 gate contacts 152 um, 40 um to CCHP and RBHP, CCHP's bottom plate |
| vco_core | gate_high_n | 20 | 40 | mn 0.21/um, ckp 0.15/um, plate tabs (inp, ckp) | as gate_high_p |
| vco_core | gate_mid_p | 10 | 25 | mn 0.21/um, ckp 0.15/um, plate tabs (inp, ckp) | 20 gate contacts 75 um, 40 um to CCMP and RBMP, CCMP's bottom plate |
| vco_core | gate_mid_n | 10 | 25 | mn 0.21/um, ckp 0.15/um, plate tabs (inp, ckp) | as gate_mid_p |
| vco_core | bias_high | 5 | 16 | ckp 0.15/um, plate tabs (inp, ckp) | 100 um from the divider to four gate resistors; negligible beside CDH's 4 pF |
| vco_core | bias_mid | 5 | 16 | ckp 0.15/um, plate tabs (inp, ckp) | as bias_high; negligible beside CDM's 4 pF |
| band_bank | plate0p | none | 6 | mn 0.21/um, plate tabs (inp, ckp) | switch and dummy strips and the route to CP0, 16.5 um, CP0's bottom plate |
| band_bank | plate0n | none | 6 | mn 0.21/um, plate tabs (inp, ckp) | as plate0p |
| band_bank | plate1p | none | 7 | mn 0.21/um, plate tabs (inp, ckp) | strips and route 24 um, CP1's bottom plate |
| band_bank | plate1n | none | 7 | mn 0.21/um, plate tabs (inp, ckp) | as plate1p |
| band_bank | plate2p | none | 10 | mn 0.21/um, plate tabs (inp, ckp) | strips and route 39.5 um, CP2's bottom plate |
| band_bank | plate2n | none | 10 | mn 0.21/um, plate tabs (inp, ckp) | as plate2p |
| band_bank | plate3p | none | 17 | mn 0.21/um, plate tabs (inp, ckp) | strips and route 68.5 um, CP3's bottom plate |
| band_bank | plate3n | none | 17 | mn 0.21/um, plate tabs (inp, ckp) | as plate3p |
| band_bank | plate4p | none | 30 | mn 0.21/um, plate tabs (inp, ckp) | strips and route 125.5 um, CP4's bottom plate |
| band_bank | plate4n | none | 30 | mn 0.21/um, plate tabs (inp, ckp) | as plate4p |
| tail_dac | ib_tail | 20 | 75 | mn 0.21/um | diode and mirror gates, drains and switches 364 um |
| tail_dac | tail | 30 | 370 | mn 0.21/um | drains of the 611 unit fingers 1683 um, 100 um joining the rows |
| ic_bias | tail_mirror | 10 | 80 | mn 0.21/um | M7 drains and five mirror gates 391 um |
| ic_bias | res_mirror | 15 | 70 | mn 0.21/um | M22 drains and six mirror gates 337 um |
| ic_bias | ib_tail | 40 | 120 | mn 0.21/um, ib_cml 0.23/um | M5 drains 402.5 um, 150 um across the oscillator to tail_dac |
| ic_bias | ib_cp | 40 | 45 | mn 0.21/um, ckp 0.15/um | M18 drains 35.5 um, 250 um to the pump |
| ic_bias | ib_cml | 40 | 70 | mn 0.21/um, ib_cml 0.23/um | M19 drains 52.5 um, 250 um across the oscillator to div2 |
| ic_bias | ib_cmp | 40 | 65 | mn 0.21/um, ib_cml 0.23/um | M20 drains 27 um, 250 um across the oscillator to amp_det |
| ic_bias | tail_gate | 15 | 75 | mn 0.21/um, plate tabs (inp, ckp) | 90 gate contacts of M5 and the switches 345 um, CF's top plate; negligible beside CF's 40 pF |
| ic_bias | tail_copy | 15 | 85 | mn 0.21/um | M29 diode, M32 drains and the switches 403 um |
| ic_bias | copy_gate | 10 | 35 | mn 0.21/um | M30 drains, M31 and M32 gates 168 um |
| cp | out | 20 | 25 | mn 0.21/um | steering drains of four units and four amplifier gates 119.5 um; small beside the filter's 3 pF C2 |
| cp | dummy | 10 | 45 | mn 0.21/um, plate tabs (inp, ckp) | dump and steering drains, buffer and amplifier 200 um, CC and CD plates |
| cp | vp | 15 | 25 | mn 0.21/um, ib_cml 0.23/um, plate tabs (inp, ckp) | resistor ends and replica 35 um, 80 um across the units; negligible beside CP's 9.6 pF |
| cp | ib_cp | 15 | 25 | mn 0.21/um, ib_cml 0.23/um | diode and five bias gates 29 um, 80 um across the bias and amplifiers |
| cp | nb | 10 | 30 | mn 0.21/um, ib_cml 0.23/um, plate tabs (inp, ckp) | resistor ends and replica 20.5 um, 100 um across the units; negligible beside CB's 2 pF |
| cp | rep | 3 | 6 | mn 0.21/um | replica drains and amplifier gates 30.5 um |
| cp | cp0 | none | 8 | mn 0.21/um | source drain, code switch 37 um |
| cp | cp1 | none | 9 | mn 0.21/um | source drain, code and dump switches 42 um |
| cp | cp2 | none | 16 | mn 0.21/um | two source drains, code and dump switches 77.5 um |
| cp | cp3 | none | 30 | mn 0.21/um | four source drains, code and dump switches 149.5 um |
| cp | cn0 | none | 5 | mn 0.21/um | sink drain, code switch 23 um |
| cp | cn1 | none | 6 | mn 0.21/um | sink drain, code and dump switches 27.5 um |
| cp | cn2 | none | 9 | mn 0.21/um | two sink drains, code and dump switches 45 um |
| cp | cn3 | none | 18 | mn 0.21/um | four sink drains, code and dump switches 85 um |
| cp | sp0 | none | 5 | mn 0.21/um | code switch and steering pair 25.5 um |
| cp | sp1 | none | 5 | mn 0.21/um | as sp0 |
| cp | sp2 | none | 8 | mn 0.21/um | code switch and steering pair 36 um |
| cp | sp3 | none | 12 | mn 0.21/um | code switch and steering pair 59 um |
| cp | sn0 | none | 5 | mn 0.21/um | code switch and steering pair 22.5 um |
| cp | sn1 | none | 5 | mn 0.21/um | as sn0 |
| cp | sn2 | none | 7 | mn 0.21/um | code switch and steering pair 31.5 um |
| cp | sn3 | none | 11 | mn 0.21/um | code switch and steering pair 51.5 um |
| cp | en1 | none | 5 | mn 0.21/um | inverter to two switch gates 24 um |
| cp | enb1 | none | 6 | mn 0.21/um | gate to inverter and two switch gates 27 um |
| cp | en2 | none | 6 | mn 0.21/um | inverter to four switch gates 30 um |
| cp | enb2 | none | 7 | mn 0.21/um | gate to inverter and four switch gates 33 um |
| cp | en3 | none | 10 | mn 0.21/um | inverter to eight switch gates 47 um |
| cp | enb3 | none | 11 | mn 0.21/um | gate to inverter and eight switch gates 50 um |
| loop_filter | cp_out | 20 | 45 | mn 0.21/um, ckp 0.15/um, plate tabs (inp, ckp) | preset switches 20 um, 150 um from the pump and 100 um to R1, C2 and R3; small beside C2's 3 pF |
| loop_filter | vctrl | 30 | 40 | mn 0.21/um, ckp 0.15/um | preset switches 20 um, 250 um to the oscillator; small beside the oscillator's 5 pF CCTL |
| amp_det | outp | 2 | 7 | ckp 0.15/um, plate tabs (inp, ckp) | 40 um branch from the tank, CCP's top plate |
| amp_det | outn | 2 | 7 | ckp 0.15/um, plate tabs (inp, ckp) | as outp |
| amp_det | xp | none | 7 | mn 0.21/um, plate tabs (inp, ckp) | CCP to CDP, RBP and the follower gate 14.5 um, two plates |
| amp_det | xn | none | 7 | mn 0.21/um, plate tabs (inp, ckp) | as xp |
| amp_det | pk | 1 | 8 | mn 0.21/um, plate tabs (inp, ckp) | followers, bleed and input gates 31.5 um, CH1's top plate |
| amp_det | rf | 1 | 9 | mn 0.21/um, plate tabs (inp, ckp) | followers, bleed and input gates 36 um, CH2's top plate |
| amp_det | tail | none | 7 | mn 0.21/um | tail drains and pair sources 35.5 um |
| amp_det | o1 | 1 | 5 | mn 0.21/um | pair and load drains, second-stage gate 22 um |
| amp_det | d1 | none | 5 | mn 0.21/um | pair and diode drains, load gates 25 um |
| amp_det | o2 | 1 | 5 | mn 0.21/um | second-stage drains and buffer input 26 um |
| amp_det | dq | none | 2 | mn 0.21/um | buffer to flip-flop 10 um |
| amp_det | cmp | 2 | 45 | ckp 0.15/um | 300 um to the logic |
| amp_det | clk | 2 | 45 | ckp 0.15/um | 300 um branch of the reference from ref_buf |
| pfd | q_up | 2 | 7 | mn 0.21/um | flip-flop to buffer, pass gate and reset gate 32.7 um |
| pfd | q_dn | 2 | 7 | mn 0.21/um | as q_up |
| pfd | reset_n | 3 | 8 | mn 0.21/um | delay to both flip-flops 39 um |
| pfd | reset_a | none | 2 | mn 0.21/um | reset gate to first delay 11 um |
| pfd | reset_b | none | 2 | mn 0.21/um | first to second delay 11 um |
| pfd | up_int | none | 2 | mn 0.21/um | buffer to driver 11 um |
| pfd | dn_int | none | 2 | mn 0.21/um | as up_int |
| pfd | up_pass | none | 4 | mn 0.21/um | pass gate strips to driver 16.7 um |
| pfd | dn_pass | none | 4 | mn 0.21/um | as up_pass |
| pfd | up | 3 | 30 | mn 0.21/um, ckp 0.15/um | across the four pump units 84 um, 50 um to the pump and 40 um to the lock window |
| pfd | dn | 3 | 30 | mn 0.21/um, ckp 0.15/um | as up |
| pfd | upb | 3 | 25 | mn 0.21/um, ckp 0.15/um | across the four pump units 84 um, 50 um to the pump |
| pfd | dnb | 3 | 25 | mn 0.21/um, ckp 0.15/um | as upb |
| lock_window | up_drive | none | 4 | mn 0.21/um | driver to both resistors 20 um |
| lock_window | dn_drive | none | 4 | mn 0.21/um | as up_drive |
| lock_window | up_long_rc | none | 4 | mn 0.21/um, plate tabs (inp, ckp) | resistor, capacitor and threshold gate 12.5 um, top plate |
| lock_window | up_short_rc | none | 4 | mn 0.21/um, plate tabs (inp, ckp) | as up_long_rc |
| lock_window | dn_long_rc | none | 4 | mn 0.21/um, plate tabs (inp, ckp) | as up_long_rc |
| lock_window | dn_short_rc | none | 4 | mn 0.21/um, plate tabs (inp, ckp) | as up_long_rc |
| lock_window | up_long_edge | 1 | 2 | mn 0.21/um | threshold to request inverter 11 um |
| lock_window | up_short_edge | 1 | 2 | mn 0.21/um | as up_long_edge |
| lock_window | dn_long_edge | 1 | 2 | mn 0.21/um | as up_long_edge |
| lock_window | dn_short_edge | 1 | 2 | mn 0.21/um | as up_long_edge |
| lock_window | up_long_n | 1 | 3 | mn 0.21/um | request to race latch 16 um |
| lock_window | up_short_n | 1 | 3 | mn 0.21/um | as up_long_n |
| lock_window | dn_long_n | 1 | 3 | mn 0.21/um | as up_long_n |
| lock_window | dn_short_n | 1 | 3 | mn 0.21/um | as up_long_n |
| lock_window | lead_up | 1 | 4 | mn 0.21/um | latch cross and flip-flop clock 18 um, each side alike |
| lock_window | lead_dn | 1 | 4 | mn 0.21/um | as lead_up |
| lock_window | lag_up | 1 | 4 | mn 0.21/um | as lead_up |
| lock_window | lag_dn | 1 | 4 | mn 0.21/um | as lead_up |
| lock_window | up_seen | 1 | 3 | mn 0.21/um | flip-flop to gate 16 um |
| lock_window | dn_seen | 1 | 3 | mn 0.21/um | as up_seen |
| lock_window | miss | none | 3 | mn 0.21/um | gate to sampling flip-flop 14 um |
| lock_window | ref_n | 2 | 4 | mn 0.21/um | inverter to sampling clock and delay 21 um |
| lock_window | clear_start | none | 4 | mn 0.21/um | delay to delay and gate 19 um |
| lock_window | clear_late | none | 2 | mn 0.21/um | delay to inverter 11 um |
| lock_window | clear_stop | none | 2 | mn 0.21/um | inverter to gate 11 um |
| lock_window | clear_n | 2 | 7 | mn 0.21/um | gate to both flip-flop resets 34 um |
| lock_window | late | none | 25 | ckp 0.15/um | 150 um to the logic |
| ref_buf | mid | 5 | 5 | none (kept) | buf_2 to buf_4 in adjacent cells, where 11 um at 0.21 fF/um gives 2 fF |
| ref_buf | out | none | 30 | ckp 0.15/um | 60 um to the detector and lock window, 150 um to the logic clock |

## 3. Nets left without an estimate, and dominated nodes

- Tank route along the band bank: counted once in vco_core's outp/outn estimate (150 fF a side: 504 um among
  the pair's 32 drain strips and 64 gate contacts, 300 um to the coil, coupling capacitors, bank and buffers).
  That is about 4 % of the tank's 3.3 pF a side, so it is kept, not neglected.
- Band bank control lines b4 to b0, tail DAC code lines a4 to a0 and the DAC unit gate lines gate0 to gate4:
  static while the tank runs, and the gate lines carry about 5 % of their own unit's gate capacitance.
- ic_bias pair_gate, res_gate, cascode_mid, vres: dominated by the gate capacitance of M7 and M22 (2 to 3 pF).
  Start-up nodes (kick, sense, en_delay, bypass, hold) are slow or held by CD.
- cp pg0..pg3, ng0..ng3 (behind 20 kohm, dominated by the unit gates), pbias and the matching amplifiers'
  inner nodes (a slow DC loop compensated by CP and CC), prebias_n (static).
- loop_filter nz (C1 200 pF), the preset string and its select lines (static, microsecond settling).
- Dominated nodes that keep a scaled estimate, with the comment saying so: loop_filter cp_out and vctrl, cp out,
  vp and nb, ic_bias tail_gate (CF 40 pF), vco_core bias_high and bias_mid (CDH and CDM 4 pF) and vctrl
  (200 fF, 3.6 % of CCTL's 5 pF; the model bench measures the control load at each corner).
- ref_buf mid keeps 5 fF: the length rule gives 2 fF for two adjacent cells.

## 4. amp_det: coupling capacitors enlarged

The new 7 fF on xp and xn (CCP's bottom plate, CDP's top plate and 14.5 um to RBP and the follower gate) is
not negligible beside the divider's 11.8 fF CDP and about 5 fF of modelled stray. It lowered the attenuation from
0.45 to 0.37 and moved the trip from 796 to 980 mV at tt (over the 900 mV limit of amp_trip). CCP and CCN were
enlarged from 3.0 to 3.6 um (13.5 to 19.4 fF) rather than CDP shrunk, so that more of the divider tracks the
cap_cmim corner. Tank load of the detector rises from about 7.5 to 11 fF a side.

| Run | Cells | Corner | trip_mv | CPU |
|---|---|---|---|---|
| wire-amp-before-tt | main ea20772 | tt | 796 | 92 s (user time of the signoff sim) |
| wire-amp-after1-tt | new wire loads, CCP 3.0 um | tt | 980 (response runs found no edge) | 80 s |
| wire-amp-after2-tt | CCP 3.57 um | tt | 804 | 88 s |
| wire-amp-after3-tt | CCP 3.6 um (committed, a1e39cf) | tt | 796 | about 90 s |

All are schematic figures (amp_det deck, benches/amp_det.sp).

## 5. Runs

Every run below is a schematic figure (schematic cells with the extracted divider), `signoff sim -j 1
signoff/alrix.toml BENCH --corner C --samples 0`, CPU as the bench's own "bench CPU" line. Before and after at tt
ran side by side, two at a time, on a host loaded to 4 to 6 by other work.

### 5.1 vco bench at tt

| Figure | Before (wire-vco-before-tt) | After (wire-vco-after-tt) | Limit | Margin before | Margin after |
|---|---|---|---|---|---|
| f_low_ghz (tuning_low) | 2.88323 | 2.81235 | at most 3.12 | 236.8 MHz | 307.6 MHz |
| f_high_ghz (tuning_high) | 3.59558 | 3.43396 | at least 3.28 | 315.6 MHz | 154.0 MHz |
| overlap_mhz (band_overlap) | 51.2275 | 41.6925 | at least 1 | 50.2 MHz | 40.7 MHz |
| tail_code | 13 | 15 | | | |
| tail_margin | 13 | 15 | at least 4 | 9 codes | 11 codes |
| swing_mv (band 16) | 798.63 | 830.91 | | | |
| current_ma | 9.4466 | 9.92541 | | | |
| bench CPU | 567.7 s | 557.7 s | | | |

The span fell from 712 to 622 MHz and moved down: the top band end by 162 MHz (4.5 %), the bottom by 71 MHz
(2.5 %). 3.2 GHz now lies in bands 7 and 8 at tt instead of 11 to 13. The band step near the top fell from 26 to
20 MHz, because the plate wires raise each switch's off capacitance. The tank loads that move it: 150 fF a side of
tank route (10 before), the varactor gate lines (40 and 25 fF, 20 and 10 before), the bank plates (6 to 30 fF, none
before), amp_det's larger coupling capacitors (about 3 fF a side more).

### 5.2 pump bench at tt

| Figure | Before (wire-pump-before-tt) | After (wire-pump-after-tt) | Limit |
|---|---|---|---|
| spur_dbc (ref_spur) | -101.925 | -98.6393 | at most -42 |
| offset_ps (static_offset, stretch) | 12.2431 | 17.9563 | at most 10, stretch |
| window_up_ps | 57.1231 | 83.1252 | |
| window_dn_ps | 55.0679 | 54.897 | |
| window_margin_ps (nominal; the row takes 10 samples, not run) | 44.8801 | 65.1689 | at least 10 |
| offset_low_ps | -1.94257 | -11.6515 | |
| offset_mid_ps | -12.2431 | -17.9563 | |
| offset_high_ps | -4.88866 | -12.3808 | |
| ripple_uv | 10.4524 | 16.6231 | |
| kvco_max_mhz_v | 153.305 | 140.718 | |
| kvco_mid_mhz_v | 146.097 | 139.632 | |
| gain_band | 12 | 7 | |
| icp_up_ua / icp_dn_ua | 98.2956 / 98.2911 | 98.2956 / 98.2911 | |
| cpu_s (bench CPU) | 119.644 (119.7 s) | 191.559 (191.6 s) | |

Margins at tt: ref_spur 59.9 dB before, 56.6 dB after. static_offset (stretch) missed before (2.24 ps over) and
after (7.96 ps over). window_margin nominal 34.9 ps over its 10 ps before, 55.2 after (samples not run).

The CPU rose because the searches' first trials now miss: the gain band starts at 12 (CORNER_BAND) and ends at 7,
one extra pick (8.3 s), and the window search took 5 runs (86.8 s) against 1 (25.4 s).

Why the window and offset moved (probe of the pump_window0 deck of each run with up, dn, q_up, q_dn and reset_n
saved, PDK=ihp-sg13g2 ngspice, /tmp, not in the project): ref now carries ref_buf's new 30 fF route, so its edge at
the PFD is slower than the bench's fb, which a bare sg13g2_buf_2 drives with no route. The flip-flops' clock-to-Q
follows the clock edge: q_up rose 252.2 ps after ref and q_dn 236.5 ps after fb (218.8 and 217.2 before). The 16 ps
skew shifts both window sides (up wider +26 ps, dn wider -0.2 ps, against +10 and +15 ps in the lock_window deck)
and pulls every offset level negative. With 30 fF added on the bench's fb as well, the skew reverses (q_dn 265.0
ps against q_up 252.1), so it is the bench's stand-in for the divider output, not the detector. The reset path is
also longer: reset_n falls 495 ps after ref against 426.

### 5.3 lock_window deck at tt (extra, cells changed)

| Figure | Before (wire-lw-before-tt) | After (wire-lw-after-tt) | Limit |
|---|---|---|---|
| window_lead_ps | 58.125 | 68.54 | 25 to 85 |
| window_lag_ps | 55.14 | 69.72 | 25 to 85 |
| difference_zero_ps | 3.58 | 4.02 | |

### 5.4 vco bench at ss and ff, after (wire-vco-after-ss, wire-vco-after-ff)

"Before" is the CI run of 234adaa in README section 3.1 (schematic cells, divider not yet drawn); the tt run of
c5b6122 with the drawn divider gave 2.882 to 3.593 GHz, close to it.

| Figure | ss before (CI 234adaa) | ss after | ff before (CI 234adaa) | ff after | Limit |
|---|---|---|---|---|---|
| f_low_ghz | 2.793 | 2.72074 | 2.955 | 2.88202 | at most 3.12 |
| f_high_ghz | 3.514 | 3.36791 | 3.649 | 3.47306 | at least 3.28 |
| overlap_mhz | 42.2 | 31.7419 | 61.8 | 55.6505 | at least 1 |
| tail_code | 15 | 17 | 14 | 15 | |
| tail_margin | 15 | 14 | 14 | 15 | at least 4 |
| swing_mv | 760 | 773.42 | 873 | 891.86 | |
| current_ma | 10.83 | 11.434 | 9.02 | 9.2739 | |
| bench CPU | 598 s (CI) | 428.4 s | 721 s (CI) | 561.2 s | |

Margins after: tuning_low 399 MHz (ss), 238 MHz (ff); tuning_high 88 MHz (ss), 193 MHz (ff); band_overlap 30.7 and
54.7 MHz; tail_margin 10 and 11 codes over the 4. Before (CI): tuning_low 327 and 165 MHz, tuning_high 234 and 369
MHz, band_overlap 41.2 and 60.8 MHz, tail_margin 11 and 10 codes. Every vco row is met at tt, ss and ff; the
smallest margin is now the top of the coverage at ss, 88 MHz (2.7 %), against 234 MHz before.

### 5.5 vco bench at the ff_wcs crossing, after (wire-vco-after-ff_wcs, extra)

`signoff sim -j 1 benches/crossings.toml vco --corner ff_wcs` (ff, 1.26 V, -40 C, cap wcs), because this crossing
had the lowest top of the coverage in Alrix block benches at the range crossings, section 2.3 (3.475 GHz, runs
crossings-vco-ff_wcs-final): f_low_ghz 2.70184, f_high_ghz 3.3218, overlap_mhz 45.2958, tail_code 16,
tail_margin 15, swing_mv 857.42, current_ma 9.1571, bench CPU 496.6 s. Every row met; the top of the coverage is
41.8 MHz (1.3 %) above 3.28 GHz there, against 195 MHz before.

## 6. Lock window: RC capacitors reduced

The new 4 fF on each of the four RC nodes (resistor end, capacitor top plate, threshold gate) widened the window
by 18 to 26 %: 68.54 and 69.72 ps at tt, 79.91 and 78.715 ps at ss (wire-lw-after-tt, wire-lw-after-ss),
against 58.125 and 55.14, 64.215 and 64.37 before (wire-lw-before-tt, wire-lw-before-ss), and the ss_cold crossing,
74.8 ps before (section 2.7 of the crossings document), would have passed 85. The four capacitors went from 2.6 to
2.02 um (10.1 to 6.1 fF) so that the node's total is that of before:

| Run | Corner | window_lead_ps | window_lag_ps | CPU |
|---|---|---|---|---|
| wire-lw-before-tt | tt | 58.125 | 55.14 | about 90 s |
| wire-lw-after2-tt (58826fb) | tt | 58.27 | 59.63 | about 90 s |
| wire-lw-before-ss | ss | 64.215 | 64.37 | about 90 s |
| wire-lw-after2-ss (58826fb) | ss | 69.615 | 63.545 | about 90 s |
| wire-lw-after2-ss_cold (58826fb, benches/crossings.toml) | ss_cold | 74.925 | 73.83 | 127 s user time |

The deck resolves about 5 ps, so these agree with before. Schematic figures, lock_window deck.

### 5.6 pump bench at tt with the final cells (wire-pump-before2-tt and wire-pump-after2-tt, side by side)

The runs of 5.2 were made before the lock window change of section 6, so the pair was run again at 58826fb, both
at once. These are the figures to use.

| Figure | Before (wire-pump-before2-tt) | After (wire-pump-after2-tt) | Limit | Margin before | Margin after |
|---|---|---|---|---|---|
| spur_dbc (ref_spur) | -101.925 | -98.6438 | at most -42 | 59.9 dB | 56.6 dB |
| offset_ps (static_offset, stretch) | 12.2431 | 17.9473 | at most 10 | missed by 2.24 ps | missed by 7.95 ps |
| window_up_ps | 57.123 | 73.041 | | | |
| window_dn_ps | 55.068 | 42.98 | | | |
| window_margin_ps (nominal only) | 44.88 | 55.094 | at least 10 (10 samples) | 34.9 ps | 45.1 ps |
| offset_low_ps | -1.9426 | -11.643 | | | |
| offset_mid_ps | -12.243 | -17.947 | | | |
| offset_high_ps | -4.8887 | -12.367 | | | |
| ripple_uv | 10.452 | 16.615 | | | |
| kvco_max_mhz_v | 153.31 | 140.72 | | | |
| kvco_mid_mhz_v | 146.1 | 139.63 | | | |
| gain_band | 12 | 7 | | | |
| icp_up_ua / icp_dn_ua | 98.296 / 98.291 | 98.296 / 98.291 | | | |
| bench CPU | 141.3 s | 231.8 s | | | |

The window sides still differ by 30 ps, for the reason found in 5.2: the bench's fb, a bare sg13g2_buf_2, has a
sharper edge than ref, which now carries its route. A pure skew d of the detector's inputs adds d to the up-side
window, takes d from the dn side and moves every offset by -d, so window_margin, which takes each offset against
the window on its own side, does not see it; static_offset does. window_margin was run without its 10 mismatch
samples (samples 0, as asked), so the row itself was not judged.

Diagnostic (not committed): the same after cells with the bench's fb stand-in made like ref, sg13g2_buf_4 with 30
fF on fb, in place of the bare sg13g2_buf_2 (alrix/pump.py `_detector`, changed for the run and restored), run
wire-pump-diagfb-tt, bench CPU 178.6 s: spur_dbc -102.636, offset_ps 4.12761 (static_offset met), window_up_ps
58.84, window_dn_ps 57.055, window_margin_ps 54.712, offset_low_ps 1.9562, offset_mid_ps -4.1276, offset_high_ps
0.21646, ripple_uv 10.492. So the pump and detector with their new wire loads are no worse than before; the
larger offset of the after run comes from the edge of the bench's fb, which no route loads. The real fb comes from
tspc_div16's sg13g2_inv_2 over the route from the divider chain to the detector (about 300 um, 45 fF by the rule
here), which is tspc_div16's estimate to add; the pump bench's stand-in should then carry the same load.

### 5.7 amp_det deck at ss and ff (side by side, extra)

| Corner | Before | After (a1e39cf) | Limit |
|---|---|---|---|
| tt | 796 mV (wire-amp-before-tt) | 796 mV (wire-amp-after3-tt) | 700 to 900 |
| ss | 740 mV, response 0.53 / 1.53 cycles (wire-amp-before-ss) | 736 mV, 0.55 / 1.55 cycles (wire-amp-after-ss) | 700 to 900 |
| ff | 856 mV, response 0.52 / 0.52 cycles (wire-amp-before-ff) | 864 mV, 1.53 / 0.53 cycles (wire-amp-after-ff) | 700 to 900 |

Margins after: 36 mV at ss and ff (40 and 44 before). The spread widens by 4 to 8 mV because the 7 fF of wire on
xp and xn does not follow the cap_cmim corner. At ff the rising answer now takes one more reference clock, still
within the two cycles that the calibration allows. Schematic figures, about 90 s of CPU each.

## 7. Margins of the vco and pump rows, before and after

Before at tt is wire-vco-before-tt and wire-pump-before2-tt; before at ss and ff is the CI run of 234adaa (README
section 3.1, vco rows only; the pump bench was not run at ss or ff here). After is wire-vco-after-tt, -ss, -ff and
wire-pump-after2-tt. All schematic figures with the extracted divider.

| Row | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| tuning_low | at most 3.12 GHz | 236.8 MHz | 307.6 MHz | 327 MHz | 399.3 MHz | 165 MHz | 238.0 MHz |
| tuning_high | at least 3.28 GHz | 315.6 MHz | 154.0 MHz | 234 MHz | 87.9 MHz | 369 MHz | 193.1 MHz |
| band_overlap | at least 1 MHz | 50.2 MHz | 40.7 MHz | 41.2 MHz | 30.7 MHz | 60.8 MHz | 54.7 MHz |
| tail_margin | at least 4 codes | 9 codes | 11 codes | 11 codes | 10 codes | 10 codes | 11 codes |
| ref_spur | at most -42 dBc | 59.9 dB | 56.6 dB | not run | not run | not run | not run |
| static_offset (stretch) | at most 10 ps | -2.24 ps | -7.95 ps | not run | not run | not run | not run |
| window_margin (nominal, no samples) | at least 10 ps | 34.9 ps | 45.1 ps | not run | not run | not run | not run |
| ref_spur_mismatch, window_margin (10 samples) | | not run | not run | not run | not run | not run | not run |

No vco or pump row misses at any corner run, so no size of the band bank, varactor or tail was changed. The
smallest margin is the top of the coverage: 87.9 MHz at ss and 41.8 MHz at the ff_wcs crossing (5.5).

## 8. Failures met

- amp_det trip at 980 mV at tt (limit 900) once xp and xn carried their wire: the wire sits in the capacitive
  divider. Fixed by enlarging CCP and CCN to 3.6 um (section 4).
- Lock window 79.9 ps at ss (limit 85) and, by scaling, past 85 ps at ss_cold, once the RC nodes carried their
  wire. Fixed by reducing the four RC capacitors to 2.02 um (section 6).
- First schematic edit named a new ref_buf capacitor Cw1 twice, because the rewrite did not reserve the existing
  names; caught by checking every netlist for duplicate and floating capacitor nets before any run.
- Hand-run probe decks failed with "Unknown model type psp103va" because the shell's PDK is sky130A; ngspice needs
  PDK=ihp-sg13g2 for the kit's .spiceinit. Only the probes in /tmp were affected, not the benches.

## 9. Open

1. Coverage is no longer centred. The span at tt is 2.812 to 3.434 GHz (2.883 to 3.596 before), and the top has
   41.8 MHz at ff_wcs and 87.9 MHz at ss against 238 MHz at the bottom (ff). Shrinking band_bank's fixed CF from 21
   to about 19.2 um (662 to about 553 fF differential) would move the top up by about 120 MHz and the bottom by
   about 77 MHz and leave about 160 MHz at both ends. This is a calculation from the band tables, not run; no row
   misses, so it was not done.
2. The pump bench's fb stand-in (bare sg13g2_buf_2 in alrix/pump.py `_detector`, also alrix/loop.py line 161) has
   a sharper edge than ref now that ref carries its route, and that skew alone moves static_offset from 4.1 to 17.9
   ps at tt (5.6). tspc_div16's output has no route estimate yet (its worker's cell); once it has one, the stand-in
   should carry the same load.
3. Search guesses of the benches are stale and cost CPU, not results: pump CORNER_BAND tt 12 (now 7, measured),
   vco FIRST_TAIL {tt 13, ss 15, ff 14} (now 15, 17, 15 from the vco bench), vco FIRST_BAND (chain's band, not
   measured here), fit FIRST_WINDOW (model bench, not run), and pump LATCH_SHARE 0.2 (fits 0.140 and 0.142 at tt on
   the new cells from wire-pump-after2-tt's race nodes, 0.193 and 0.203 before; the lock window's latch rise went
   from 76 to 92 to 96 ps). With them, the pump bench at tt took 231.8 CPU s against 141.3 side by side (the window
   search 5 runs against 1), so the 10-sample pump runs in CI would cost about 60 % more until they are refitted.
4. vco.CONTROL_LOAD (5.62, 6.10, 5.15 pF, measured on the old cells) is now about 0.15 pF low: vco_core's vctrl
   wire went from 50 to 200 fF. The pump bench's window deck uses it as its varactor stand-in.
5. Not run on the new cells: settle, cycles, model, budget, pn (the tail node now carries 130 + 370 fF of wire, so
   phase_noise at ss is the one to check first), cp_enable (new wire on the code lines en1 to enb3 and the unit
   nodes; code_step stood at 0.97 mV against 1 mV at ss), loop_filter deck, duty, the pump bench's 10 samples, and
   the crossings other than vco at ff_wcs and lock_window at ss_cold.
6. The pending row tspc_range names 1.887, 1.842 and 1.913 GHz (5 % over half the coverage top of the CI run of
   7dd40b8). With the new tops (3.434, 3.368, 3.473 GHz at tt, ss, ff) that is 1.803, 1.768 and 1.824 GHz.

## 10. Text for the shared documents

### Design note (new section, "Wire loads")

Wire loads scaled from the drawn divider. The drawn divider's extraction showed 0.15 to 0.25 fF for each um of
routed metal, but 8 to 10 times the schematic's estimates on its latch outputs, because every finger strip and gate
contact runs to a spine (mn carries 150 um of metal in a 28 um cell). The estimates of ic_bias, vco_core,
band_bank, tail_dac, amp_det, pfd, lock_window, cp, loop_filter and ref_buf were therefore set from a length for
each net at 0.21 fF/um among neighbouring tracks (div2 mn), 0.15 fF/um alone on upper metal (div2 ckp) and 0.23
fF/um over gate rows (div2 ib_cml), with 2.2 and 1.3 fF for each bottom and top plate of cap_cmim. A strip counts its
finger and 3.5 um, a gate contact 3 um. Long and wide nets rose most: the tank from 10 to 150 fF a side, the tail
node from 40 to 500 fF in all, the detector outputs from 3 to 25 and 30 fF. Estimates that had assumed a long route
changed little (ib_cp 40 to 45 fF). The band bank's plates, the pump's unit nodes and code lines, the detector's
reset and drive nets, the lock window's drive and RC nodes and ref_buf's output had none and got one.

Two cells kept their designed ratios by taking the wire into a capacitor: amp_det's coupling capacitors went from
3.0 to 3.6 um, since 7 fF on the sensing node had moved the trip from 796 to 980 mV at tt (796, 736 and 864 mV at
tt, ss and ff after, runs wire-amp-after3-tt, -ss, -ff), and the lock window's four RC capacitors from 2.6 to 2.02
um, since 4 fF on each node had widened the window to 79.9 ps at ss (58.3 and 59.6 ps at tt, 69.6 and 63.5 at ss,
74.9 and 73.8 at ss_cold after, runs wire-lw-after2-*).

The coverage moved down and narrowed, from 2.883 to 3.596 GHz to 2.812 to 3.434 GHz at tt (runs wire-vco-before-tt
and wire-vco-after-tt, side by side, 567.7 and 557.7 CPU s). Every vco row is met at tt, ss and ff, and at the
ff_wcs crossing, where the top is 3.322 GHz. The pump bench at tt meets ref_spur with -98.6 dBc; its static offset
of 17.9 ps (12.2 before) comes from the bench's fb stand-in, whose edge no route loads: with fb driven like ref the
same cells give 4.1 ps (wire-pump-diagfb-tt).

### README, section 3.1 (vco bench, new columns from runs wire-vco-after-tt, -ss, -ff)

| Figure (vco bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest covered frequency (GHz) | 2.812 | 2.721 | 2.882 | at most 3.12 |
| Highest covered frequency (GHz) | 3.434 | 3.368 | 3.473 | at least 3.28 |
| Least overlap of adjacent bands (MHz) | 41.7 | 31.7 | 55.7 | at least 1 |
| Calibrated tail code | 15 | 17 | 15 |  |
| Codes from the nearer end | 15 | 14 | 15 | at least 4 |
| Swing at band 16, differential peak (mV) | 831 | 773 | 892 |  |
| Oscillator, bias and divider current (mA) | 9.93 | 11.43 | 9.27 |  |
| Bench CPU (s) | 558 | 428 | 561 |  |

README, section 3.2 (block benches at tt, new): amplitude comparator trip 796, 736 and 864 mV at tt, ss and ff;
lock window 58.3 and 59.6 ps at tt, 69.6 and 63.5 ps at ss (lock_window deck); reference spur -98.6 dBc, static
offset 17.9 ps nominal at tt, window with the pump as load 73.0 and 43.0 ps, pump current 98.3 uA (pump bench, no
samples). The remaining entries of 3.2 and 3.4 to 3.6 were not run on the new cells.

### Pending list

No row of the vco or pump bench is missed, so no new pending row. The figures in the row tspc_range should follow
the new coverage top (item 6 of section 9).

## 11. Main moved during the work

Main went from ea20772 to f1fa7ee (divider layout with dummy end fingers, the flow, docs) while these runs were
made. The branch is still on ea20772 and merges into f1fa7ee without conflict (`git merge-tree`). The new drawn
divider gives the same rates (temporary detached worktree of f1fa7ee, `make layout`, then removed): mn 29.59 fF
over 142.4 um (0.208 fF/um), ckp 11.85 fF over 77.6 um (0.153), ib_cml 21.93 fF over 93.2 um (0.235), master_tail
10.53 fF over 61.7 um (0.171), outp 27.92 fF, outn 22.42 fF, mp 26.77 fF; so the estimates stand. Every run above
used ea20772's divider; the vco and pump figures after the merge will differ by what the new divider does to the
tank.
