# Detector inputs: fb stand-in and ref_buf's detector branch (branch wt-fb)

Branch wt-fb starts from wt-wire at 189fa16 (wire loads on the schematic cells, band_bank CF 19.2 um). Every
figure below is a schematic figure: `signoff sim -j 1 signoff/alrix.toml BENCH --corner C`, schematic cells, the
pump bench with `--samples 0`. CPU is the bench's own "bench CPU" line (cpu_s), with /usr/bin/time user and wall
after it. Up to three runs shared the host at once, and another worker's runs (wire2-*) were on it too.

## 1. Changes

| Commit | Change |
|---|---|
| 93d7a88 | fb stand-in in the pump, settle, cp_enable and cp_start decks: sg13g2_inv_1, 1.1 fF, sg13g2_inv_2, 7 fF (tspc_div16's xout1, Cw16, xout2, Cw17), in place of a bare sg13g2_buf_2 |
| b680197 | ref_buf gains a detector branch: x3 sg13g2_buf_4 from mid to the new port det, Cw3 9 fF; out (logic and amp_det clocks) keeps x2 with Cw2 23 fF instead of 30; pll_core wires det to ref_det, its PFD and lock window take ref_det, and ref_det is a pll_core port so the benches can read it; decks, readers, the budget's ref_buf path and tests follow |
| 86b31ca | pump CORNER_BAND ss 9 to 10, LATCH_SHARE 0.2 to 0.14, vco CONTROL_LOAD 5.62/6.10/5.15 to 5.78/6.31/5.29 pF |
| 6ae1fc8 | cp_enable and cp_start: ref through the same inv_1 and inv_2 stage as fb |
| a9a0412 | budget: EDGE_STOP 23 to 24 ns, so the edge search finds the up edges at tt (section 8) |

The stand-in keeps the bench's pulse or behavioural source in front, as before. Both inverters of tspc_div16's
output stage are used rather than inv_2 alone, which keeps fb's polarity and gives inv_2 the input edge that it
gets in the product.

cp_enable and cp_start lay ref and fb from sources aligned (or 0.5 ns apart) at the source, with one bare
sg13g2_buf_2 on each. With fb alone through the output stage the two reached the detector about 20 ps apart at
tt, so commit 6ae1fc8 gives ref the same inv_1 and inv_2 stage. That is also the edge that ref_det has in the
product (section 2), and it keeps the sources' timing at the detector.

Not changed: benches/pfd.sp, benches/lock_window.sp and fit.py's window deck. They drive ref and fb through
like kit buffers (sg13g2_buf_1 on both, the window deck also with a matching inverter on fb), which is what
ref_det and fb now look like to the detector.

## 2. Edges at the detector (probe decks in /tmp/fbprobe, not in the project)

Each variant takes ref through 50 ohm and its ref_buf, fb through 50 ohm and its stand-in, into the pfd and
lock_window cells with 10 fF on up, upb, dn, dnb. Product loads on ref: amp_det's clock flip-flop (dfrbp_1) with
its 45 fF (amp_det CW8) and a sg13g2_buf_4 input for the logic clock tree root. Edges are 20 to 80 %. Clock-to-Q
is q_up from ref and q_dn from fb at vdd/2, and the skew is their difference. Cells and models of the pump runs at
each corner (fb-pump-tt, fb-pump-ref-ss, fb-pump-ref-ff), PDK=ihp-sg13g2 with the run's .spiceinit.

| Variant | ref edge tt/ss/ff (ps) | fb edge tt/ss/ff (ps) | q_up tt (ps) | q_dn tt (ps) | skew tt / ss / ff (ps) |
|---|---|---|---|---|---|
| a. bench at 189fa16: ref_buf, bare buf_2 fb | 48.2 / 66.8 / 34.7 | 16.6 / 22.8 / 12.9 | 252.1 | 236.7 | 15.5 / 22.1 / 10.4 |
| b. bench with the new fb stand-in | 48.2 / 66.8 / 34.7 | 29.2 / 40.4 / 21.3 | 252.3 | 243.5 | 8.8 / 12.1 / 6.0 |
| c. product at 189fa16 (one ref net, its four loads) | 100.1 / 138.8 / 70.4 | 29.2 / 40.4 / 21.3 | 274.9 | 243.7 | 31.2 / 44.5 / 20.8 |
| d. detector branch sg13g2_buf_2, 9 fF | 39.7 / - / - | 29.2 | 249.7 | 243.6 | 6.2 / - / - |
| e. detector branch sg13g2_buf_4, 9 fF (chosen) | 29.4 / 40.7 / 21.9 | 29.2 / 40.4 / 21.3 | 242.5 | 243.6 | -1.0 / -1.8 / -0.6 |
| f. detector branch sg13g2_buf_1, 9 fF | 72.0 / - / - | 29.2 | 265.4 | 243.5 | 21.9 / - / - |

In the product the shared ref net carries 30 + 45 fF of wire and four clock inputs behind one buf_4, while fb
carries 7 fF behind an inv_2, so the PFD's two flip-flops saw edges 3.4 times apart and their clock-to-Q differed
by 20.8 to 44.5 ps. That is a design property, not a bench artefact, so ref_buf was given the detector branch.
With buf_4 and 9 fF the branch matches fb within 2 ps of clock-to-Q at every corner; the detector branch is
independent of what out drives (29.40 ps edge with the product's loads on out, 29.38 ps with none). out with the
logic and amp_det loads has an 86 ps edge at tt (100 before) and reaches amp_det's flip-flop output 429 ps after
the source (433 before). The detector branch is 44 ps earlier than out at tt.

## 3. Pump bench at tt

| Figure | fb-pump-before-tt | fb-pump-tt | fb-pump-ref-tt | fb-pump-final-tt | fb-pump-before2-tt | Limit |
|---|---|---|---|---|---|---|
| Tree | wt-wire 189fa16 | 93d7a88 (stand-in) | b680197 (branch) | 86b31ca (guesses) | wt-wire 189fa16 | |
| spur_dbc | -98.652 | -100.92 | -102.77 | -103.00 | -98.652 | at most -42 |
| offset_ps (static_offset) | 17.947 | 11.19 | 4.7972 | 4.7987 | 17.947 | at most 10, stretch |
| window_up_ps | 73.041 | 64.921 | 55.015 | 55.015 | 73.041 | |
| window_dn_ps | 42.98 | 50.994 | 60.978 | 60.978 | 42.98 | |
| window_margin_ps (nominal) | 55.094 | 53.731 | 53.77 | 53.77 | 55.094 | at least 10 (10 samples, not run) |
| offset_low_ps | -11.643 | -4.9758 | 4.7972 | 4.7987 | -11.643 | |
| offset_mid_ps | -17.947 | -11.19 | -1.2449 | -1.2454 | -17.947 | |
| offset_high_ps | -12.367 | -6.2228 | 2.8483 | 2.8489 | -12.367 | |
| ripple_uv | 16.615 | 12.803 | 10.316 | 10.038 | 16.615 | |
| kvco_max_mhz_v | 140.58 | 140.58 | 141 | 141 | 140.58 | |
| kvco_mid_mhz_v | 140.56 | 140.56 | 140.97 | 140.97 | 140.56 | |
| gain_band | 12 | 12 | 12 | 12 | 12 | |
| icp_up_ua / icp_dn_ua | 98.296 / 98.291 | same | same | same | same | |
| bench CPU (s) | 194.56 | 186.49 | 175.77 | 160.71 | 218.12 | |
| user / wall (s) | 196.38 / 197.57 | 188.36 / 189.65 | 177.85 / 178.78 | 162.68 / 169.78 | 220.04 / 227.26 | |
| window search | 5 runs, 97.0 s | 5 runs, 91.3 s | 5 runs, 84.5 s | 2 runs, 48.3 s | | |

Pairs run at once: fb-pump-before-tt with fb-pump-tt; fb-pump-final-tt with fb-pump-before2-tt (and cp_enable
at ss). fb-pump-ref-tt ran beside the model bench at tt. The gain band at tt is 12 again after the re-centring, so
CORNER_BAND tt stays 12. fb-pump-final-tt differs from fb-pump-ref-tt only through CONTROL_LOAD (ripple, spur) and
the guesses (CPU); the window search lands on the same grid pair, as designed.

## 4. Pump bench at ss and ff

| Figure | fb-pump-before-ss | fb-pump-ref-ss | fb-pump-before-ff | fb-pump-ref-ff | Limit |
|---|---|---|---|---|---|
| spur_dbc | -97.276 | -94.521 | -95.613 | -99.665 | at most -42 |
| offset_ps (static_offset) | 17.894 | 39.999 | 23.713 | 12.766 | at most 10, stretch |
| window_up_ps | 85.153 | 61.105 | 62.753 | 50.787 | |
| window_dn_ps | 45.046 | 67.013 | 41.32 | 53.032 | |
| window_margin_ps (nominal) | 27.152 | 27.015 | 39.04 | 38.021 | at least 10 |
| offset_low_ps | 17.894 | 39.999 | -23.713 | -12.766 | |
| offset_mid_ps | -1.2272 | 21.744 | -15.108 | -4.0641 | |
| offset_high_ps | -14.143 | 6.7282 | -0.28184 | 9.9248 | |
| ripple_uv | 19.509 | 26.725 | 23.098 | 14.5 | |
| kvco_max_mhz_v | 140.28 | 140.62 | 143.48 | 143.35 | |
| kvco_mid_mhz_v | 139.82 | 140.13 | 142.67 | 142.96 | |
| gain_band | 10 | 10 | 15 | 15 | |
| icp_up_ua / icp_dn_ua | 108.4 / 108.39 | 108.4 / 108.39 | 95.008 / 95 | 95.008 / 95 | |
| bench CPU (s) | 226.16 | 204.31 | 166.35 | 169.51 | |
| user / wall (s) | 227.90 / 229.60 | 206.39 / 207.60 | 167.98 / 170.46 | 171.83 / 172.46 | |

The ref runs used the guesses of 189fa16 (CORNER_BAND ss 9, LATCH_SHARE 0.2). The window sides now agree within
6 ps at every corner (40, 30 and 21 ps apart before).

At ss the static offset is worse with like edges: every level moved by about +23 ps (mid -1.2 to +21.7 ps), and
the low level reaches 40.0 ps. The probe shows the detector inputs matched at ss (skew -1.8 ps), so this is the
offset of the detector and pump themselves on the wire cells at ss, which the bench's faster fb used to cancel.
The model bench at ss reads the same from its pump_offset run (offset_ps -25.8 at its lock voltage 0.512 V). The
CI run of 234adaa, before the wire loads, gave 8.87 ps nominal at ss. No detector or pump size was changed here.

## 5. Search guesses

- CORNER_BAND: the band search ended at 12, 10 and 15 at tt, ss and ff (runs above), so ss goes from 9 to 10.
- LATCH_SHARE: fitted per side from each run's pump_mid race nodes and its measured window (share that makes
  window_guess equal the window, by the linear form of window_guess). fb-pump-ref-tt 0.154 (up) and 0.131 (dn),
  fb-pump-ref-ss 0.138 and 0.141, fb-pump-ref-ff 0.156 and 0.139; mean 0.143, set to 0.14. For reference
  fb-pump-before-tt gives 0.140 and 0.142 and fb-pump-tt 0.155 and 0.131. The script is /tmp/fbprobe/share.py.
- CONTROL_LOAD from the model bench's control_load_pf: 5.7835 pF (fb-model-tt), 6.3134 pF (fb-model-ss), 5.2893
  pF (fb-model-ff), set to 5.78, 6.31 and 5.29 pF (typ, wcs, bcs).

## 6. Model bench

Run on the content of b680197, before the new guesses.

| Figure | fb-model-tt | fb-model-ss | fb-model-ff | Limit |
|---|---|---|---|---|
| control_load_pf | 5.7835 | 6.3134 | 5.2893 | |
| band_code / tail_code | 15 / 14 | 11 / 16 | 18 / 14 | |
| icp_ua | 98.311 | 107.81 | 95.251 | |
| kvco_mhz_v | 143.31 | 144.42 | 143.27 | |
| window_lead_ps / window_lag_ps | 57.73 / 58.955 | 64.165 / 67.785 | 51.015 / 53.972 | |
| offset_ps (model's pump_offset) | 1.144 | -25.766 | 1.487 | |
| bandwidth_mhz | 0.96478 | 1.1714 | 0.82514 | 0.6 to 1.8 |
| peaking_db | 1.0097 | 0.92737 | 1.268 | at most 2 |
| lock_time_us | 16.455 | 19.065 | 16.295 | at most 20 |
| logic_failures | 0 | 0 | 0 | |
| bench CPU (s) | 345.2 | 344.3 | 326.3 | |
| user / wall (s) | 346.43 / 349.23 | 345.11 / 349.48 | 327.67 / 330.69 | |

lock_time at ss has 0.9 us of margin.

## 7. Other runs

All on wt-fb unless named otherwise.

| Run | Tree | Figures | bench CPU (s) | user / wall (s) |
|---|---|---|---|---|
| fb-cpen-ss (cp_enable, ss) | 93d7a88, fb stage on fb only | enable_step 0.0026426 mV, code_up 1.162, code_down -1.2365, code_step 1.2365 mV (missed, at most 1), twin low/mid/high 2.9611 / 2.3698 / 1.7845 mV | | 525.77 / 533.80 |
| fb-cpen2-ss (cp_enable, ss) | ref_buf's detector path as ref stand-in, not committed | twin low -5.155, high -6.310 mV; stopped before its mid run, because ref then reached the detector about 90 ps after fb | | |
| fb-cpen3-ss (cp_enable, ss) | 6ae1fc8 | enable_step 0.0025742 mV, code_up -0.60635, code_down -1.0639, code_step 1.0639 mV (missed, at most 1), twin low/mid/high 1.271 / 0.60279 / 0.082383 mV | | 483.13 / 488.30 |
| fb-settle-tt (settle, tt) | 86b31ca | lock (hold) 1.6195 ps, lock_step 253.26 ps, lock_flag 1, agreement 3.6292 %, offset 1.1399 ps, release 1.3074 us, control_load 5.7833 pF, model bandwidth 0.96097 MHz, peaking 1.0119 dB; rows lock, lock_step, lock_flag, agreement met | 1010.9 | 1012.25 / 1053.99 |
| fb-pump-final-ss (pump, ss) | 86b31ca | spur -94.81, offset 40.034 (low 40.034, mid 21.744, high 6.7307), window 61.105 / 67.013, margin 26.979, ripple 25.851 uV, kvco 140.62 / 140.13, gain_band 10, icp 108.4 / 108.39; window search 1 run (26.7 s) against 5 (101.6 s) | 123.51 | 125.59 / 126.24 |
| fb-pump-final-ff (pump, ff) | 86b31ca | spur -99.894, offset 12.771 (low -12.771, mid -4.0638, high 9.9337), window 50.787 / 53.032, margin 38.016, ripple 14.123 uV, kvco 143.35 / 142.96, gain_band 15, icp 95.008 / 95; window search 1 run (35.3 s) against 3 (65.2 s) | 151.77 | 154.04 / 155.35 |
| fb-cycles-tt (cycles, tt) | 86b31ca | count_error 0, correct_sign 1, lag_move -22.011 ps, lead_move 21.251 ps, model -23.575 / 23.529 ps, move_error 9.6809 % (at most 30), start_error -0.95552 MHz, ref_delay 223.4 ps (ref_det), detector error +2.5 to +27.7 ps in the run with no error; rows cycle_count, cycle_sign, cycle_move met | 2100.4 | 2102.95 / 2153.37 |
| fb-budget-tt (budget, tt) | 86b31ca | failed in the edge search: "pfd_up_on: upb: no fall crossing before 2.2e-08 s" (row jitter not measured); ref_buf path read on ref_det (x3.net1, ref_det), 43.9 fs rms at ref_det | 420.7 | 423.06 / 426.41 |
| fb-budget2-tt (budget, tt) | a9a0412 (EDGE_STOP 24 ns) | jitter 0.83149 ps (at most 1.5, met), reference 0.025563, pfd_pump 0.28358, filter 0.16097, oscillator 0.74101, dividers 0.1879 ps; edge_ref_buf 111.574 fs, edge_pfd_up_on 357.713 fs | 737.3 | 768.48 / 787.99 |
| fb-budget2-ss (budget, ss) | same | jitter 0.8302 ps (met), reference 0.027868, pfd_pump 0.44347, filter 0.1796, oscillator 0.59896, dividers 0.31745 ps; edge_ref_buf 183.109 fs, edge_pfd_up_on 610.588 fs | 689.5 | 717.40 / 738.29 |
| fb-budget2-ff (budget, ff) | same | jitter 0.97214 ps (met), reference 0.024396, pfd_pump 0.20125, filter 0.14403, oscillator 0.93294, dividers 0.11337 ps; edge_ref_buf 73.3196 fs, edge_pfd_up_on 210.624 fs | 659.7 | 690.37 / 697.13 |
| fb-cpen-tt (cp_enable, tt) | 6ae1fc8 | enable_step 0.0015555 mV, code_up -1.0574, code_down -1.0309, code_step 1.0574 mV (missed, at most 1), twin low/mid/high -0.26449 / -0.22401 / 0.13059 mV | | 535.11 / 543.06 |
| fb-cpen-before-tt (cp_enable, tt, in /work/wt-wire at 189fa16) | bare buf_2 on both | enable_step 0.0017314 mV, code_up -1.0856, code_down -1.0098, code_step 1.0856 mV (missed), twin -0.2646 / -0.22416 / 0.13036 mV | | 521.81 / 535.60 |

For comparison, wire2-cpen-ss (another worker's run in /work/wt-wire on the wire cells, bare buf_2 on both inputs)
read code_step 1.07362 mV (code_up -0.639984, code_down -1.07362), twin 1.27068 / 0.602222 / 0.0823296 mV.
fb-cpen3-ss matches it within 0.01 mV, so the like stages on both inputs keep the bench as it was, and the
code_step miss at ss is not from this change.

## 8. Failures met

- The first ss and ff probes failed with "Too few parameters for subcircuit type ref_buf": the ref runs' cells
  hold the new five-port ref_buf, so the old one was written into the probe as its own subcircuit.
- fb-budget-tt: the chain deck's reference runs at a fixed phase to fb, and with ref_det 40 ps earlier its edge at
  12.223 ns came 78 ps after reset_n rose (12.145 ns, reset of the fb edge at 11.188 ns), so the up flip-flop did
  not take it (q_up rose only at 22.467 ns). The up edges of the next ref edge end at 22.64 ns, past the search's
  22 ns. EDGE_STOP went from 23 to 24 ns (commit a9a0412), and the bench passes at tt, ss and ff. In lock ref and fb
  coincide, so this is the chain deck's phase, not a hazard of the loop.
- tests: test_gain_band_lands_on_the_slowest_reaching named ss's first pick 9; the window_guess tests took the
  default share 0.2 for their arithmetic and now pass it.

## 9. Open

1. static_offset (stretch) is met at tt, 4.80 ps, and missed at ss and ff, 40.0 and 12.8 ps nominal, with the
   detector's inputs matched within 2 ps (fb-pump-final-tt, -ss, -ff). At ss every level sits about 23 ps above
   tt, so the detector and pump on the wire cells carry an offset of their own there, which the bench's sharp fb
   used to hide (17.9 ps at 189fa16). Not found here which stage gives it; the pfd's output nets now carry 25 and
   30 fF of wire, and note 8.4 set the pass gate's skew on lighter outputs, so that is the first place to look.
   No detector or pump size was changed, as the brief asked.
2. code_step is missed at tt and ss on the wire cells before and after this branch: 1.0574 mV at tt (fb-cpen-tt)
   against 1.0856 before (fb-cpen-before-tt), 1.0639 mV at ss (fb-cpen3-ss) against 1.0736 (wire2-cpen-ss). The
   CI run of 234adaa, before the wire loads, read 0.82 and 0.97 mV. Not from this change.
3. Not run on these commits: phase noise, the loop bench, cp_start, cp_enable at ff, the pump's 10 mismatch
   samples (ref_spur_mismatch, window_margin), settle and cycles at ss and ff, the crossings.
4. README 3.5 and design note 9.28 give ref_buf's delay as measured on the one ref net (208.8, 263.3, 172.6 ps).
   The probe now reads it on ref_det: 223.4 ps at tt in fb-cycles-tt against 264.0 ps on the shared net of the
   wire cells (wire2-cycles-tt).
5. pll_core has a new port, ref_det, between ref and out_3g2, so that the benches read the detector's ref. Any
   other deck that instantiates pll_core must name it.
6. The search guesses FIRST_TAIL and FIRST_BAND of the vco bench and fit's FIRST_WINDOW were not refitted here.
   The model bench found tail codes 14, 16, 14 and bands 15, 11, 18 at tt, ss, ff (the model bench's own search).

## 10. Text for the shared documents

### Design note (new section after 8.8, "Reference edge at the detector")

The reference reached the PFD on the same net as the lock window, amp_det's clock and the logic clock, 75 fF of
wire behind ref_buf's buf_4, while fb comes from tspc_div16's inv_2 with 7 fF. At tt the PFD saw a 100 ps edge (20
to 80 %) on ref against 29 ps on fb, and the clock-to-Q of its two flip-flops differed by 31 ps (44.5 ps at ss and
20.8 ps at ff), which the locked loop keeps as static offset. ref_buf now has a second buf_4 on its first stage
that drives only the PFD and the lock window (ref_det, 9 fF for 60 µm), and the first buf_4 keeps the logic and
amp_det clocks with 23 fF. ref_det's edge is 29.4 ps at tt, and the two clock-to-Q delays agree within 2 ps at tt,
ss and ff. The pump, settling, cp_enable and cp_start benches now drive fb through tspc_div16's output stage (inv_1
and inv_2 with 1.1 and 7 fF) instead of a bare buf_2. The pump bench then reads a static offset of 4.8 ps at tt
against 17.9 ps, and the lock window's two sides agree within 6 ps at every corner, where they were up to 40 ps
apart. At ss the offset rises to 40.0 ps at the low level, because the detector and pump have an offset of their
own there that the sharper fb had hidden (schematic cells, runs fb-pump-final-tt, -ss and -ff).

### Pending row

    stretch_static_offset          stretch row static_offset, printed and gating nothing: met at tt, 4.80 ps nominal, and missed at ss and ff, 40.0 and 12.8 ps against at most 10, with ref_buf's detector branch and fb through tspc_div16's output stage (pump bench without samples outside CI, runs fb-pump-final-tt, -ss and -ff); at ss the offset is the detector's and pump's own on the wire-loaded cells, about 23 ps above tt at every level; the mismatch samples and the crossings were last run in the CI run of 234adaa, before the wire loads

### README, section 3.2 (pump rows, schematic, no samples; runs fb-pump-final-tt, -ss, -ff)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reference spur, nominal (dBc) | -103.0 | -94.8 | -99.9 | at most −42 |
| Static offset, nominal, worst of three levels (ps, stretch) | 4.80 | 40.03 | 12.77 | at most 10 |
| Window with the pump as load, ref leading and lagging (ps) | 55.0, 61.0 | 61.1, 67.0 | 50.8, 53.0 | |
| Pump current at the lock voltage (µA) | 98.3 | 108.4 | 95.0 | |
| Pump bench CPU, nominal run (s) | 161 | 124 | 152 | |
