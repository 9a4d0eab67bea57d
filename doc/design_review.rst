=============================
Alrix design review
=============================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan.
Each finding below came with a failing case worked by arithmetic or a linear loop model. The table gives the
fix and the test or run that covers it. Where that is a row still on the pending list, the row is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-01
     - high
     - The third pole loaded C2, so the first filter gave 53° of margin and nearly 2 dB of peaking, and over the
       spread of pump current, oscillator gain, R and C the bandwidth ran from 0.71 to 2.5 MHz.
     - R1 7 kΩ, C1 250 pF, C2 10 pF, R3 20 kΩ into the varactor, sized for the −3 dB bandwidth with the third pole
       counted. Pump current derived from a voltage across rppd so that Icp·R1 holds.
     - tests/test_model.py gives 1.08 MHz, 1.06 dB and 59.7° for the plan values. Rows bandwidth and peaking
       (model bench, on the values measured from the cells) at tt, ss and ff. The first-cut values of the case
       itself are not in the plan, so that case has no test.
   * - DR-02
     - high
     - The preset could only pull vctrl to vss, so the band search measured every band below the control window.
     - loop_filter has vdd and cp_out, and an rppd divider presets every node to vdd/2 through its own switch.
       A lock time-out of 1000 reference cycles raises cal_fail.
     - Row preset_settle (bench loop_filter, from the opposite rails, 1 µs) at tt, ss and ff. The time-out case is
       in tb/alrix_ctrl_tb.sv and in the logic bench (lock_time_out). The targets past either band end are the
       logic bench's band_too_slow and band_too_fast scenarios, which must raise cal_fail (row cal_fail_flag).
   * - DR-03
     - high
     - A 2.95 to 3.50 GHz span, moved by the plan's own +6 %, starts above 3.12 GHz at ff.
     - Coverage of 2.86 to 3.59 GHz at tt with a fifth bank bit.
     - Rows tuning_low, tuning_high and band_overlap (vco bench) at every corner.
   * - DR-04
     - high
     - Pump mismatch over the 0.5 ns reset overlap leaves a static phase offset of 25 to 49 ps, and a detector
       that looks at each pulse sees the overlap, not the error.
     - Up/down matching loop in the pump, least reset delay, lock rows on the settled deviation, and a lock
       window that times the difference of up and dn (block lock_window).
     - Lock rows (settle bench at tt, ss and ff; the loop bench's lock_tt rows, pending). Row static_offset (pump
       bench) at tt, ss and ff.
   * - DR-05
     - high
     - The whole transistor loop takes about 45 minutes, past the 30 minutes a corner.
     - Every corner uses a settling run with a behavioural oscillator and ten cycles on transistors. The whole
       loop was to run in CI at tt, but the drawn-up circuit needed about 10 CPU hours as first built, so it runs
       outside CI with make loop until its short run fits (doc/attempts/).
     - lock, lock_step, lock_flag and agreement (settle bench), cycle_count, cycle_sign and cycle_move (cycles
       bench), all in CI at tt, ss and ff. The lock_tt rows stay open.
   * - DR-06
     - medium
     - The loop bench's logic ran its own 10.8 µs sequence after reset, so a short run never closed the loop.
     - A force bit skips the bias wait and the searches, applies the override codes and releases the preset.
     - The settle and loop benches start through the force bit. Row lock_time (model bench, the logic bench on
       each corner's fitted plant, from rst_n release) at tt, ss and ff, and the logic bench's force_cold
       scenario.
   * - DR-07
     - medium
     - A CML divider fed straight from the tank, whose DC level is vdd, cannot be biased.
     - div2 and both c2c buffers take the tank through cap_cmim with an rppd bias to their own common mode.
     - The vco, cycles and loop benches load the tank with the real div2 and c2c at every corner.
   * - DR-08
     - medium
     - One count of the feedback clock in 128 cycles is 25 MHz, so the band search can stop a band away.
     - Count the 400 MHz tap and finish with a 128-cycle count of the final band and its neighbour.
     - The logic bench's cold_start, band_fastest, band_slowest and band_midway scenarios check the band kept
       against the plant's nearest band, and window_phase sweeps the count window against the oscillator's edges
       (rows logic_bench and logic_scenarios).
   * - DR-09
     - medium
     - A tail DAC centred on 5 mA may miss the loaded tank's need, so cal_fail rises in a normal start-up.
     - Target of 0.8 V differential peak, DAC centred on the loaded tank's need, calibrated code at least four
       codes from either end.
     - Row tail_margin (vco bench) at every corner, with the code found by the transistor comparator, and at ss
       and −40 °C in the crossings (Alrix block benches at the range crossings, section 2.2). The logic bench's cmp_never_trips and cmp_always_trips
       scenarios check that the binary search raises cal_fail at either end.
   * - DR-10
     - medium
     - The oscillator's jitter share holds only at −112 dBc/Hz or better.
     - The budget plans −115 dBc/Hz.
     - Row phase_noise (pn bench at ss, an estimate from simulated sensitivities and device noise) and row
       jitter (budget bench, from the budget of every source) at tt, ss and ff. `make budget` prints the jitter by
       source and draws doc/plots/phase_noise.png.

2. Second review
================

A second reading of the plan found the cases below. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - No block could time the 50 ps window. Flip-flops clocked by ref see the same levels for a 200 ps and a
       20 ps error, and a window of bare gate delays moves with corner and mismatch.
     - lock_window, a transistor block between the PFD and the logic, times the difference of the up and dn
       pulses against a defined delay and hands the logic one level a reference cycle. The logic only counts it.
     - Bench lock_window at every corner, and the lock flag rows of the settle and loop benches.
   * - 2
     - A 0.1 V gain count reads 3.2 counts, so a one-count error sets the pump far enough off to take the
       bandwidth below 0.6 MHz.
     - The gain count is dropped. The pump code is fixed at 3, which holds the bandwidth for ±30 % of oscillator
       gain, and loop_filter needs no second preset level.
     - Superseded by DR-11 and DR-16. The gain is counted again, with fine counts from the divider's first two
       stages, at filter taps of 5/12 and 7/12 of vdd (vdd/2 ∓ 0.1 V), and sets the pump code. The logic bench
       checks the code chosen against the plant's gain (pump_allowed), and rows bandwidth and peaking (model
       bench) hold at tt, ss and ff.
   * - 3
     - No row used the transistor amplitude comparator, so a detector that never trips would pass every row.
     - The vco bench searches the tail code against the transistor amp_det at each corner and uses that code. It
       fails when the comparator never changes, and the code must sit four codes from either end.
     - Row tail_margin (vco bench), and every loop bench starts from that code.

3. Review of the first loop
===========================

The first transistor loop was read as built, with its closed-loop runs and one CI run, and the plan was revised to
match. The table gives each finding, the fix made in the design and the bench or row that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-11
     - high
     - The band chosen at vdd/2 left about 100 MHz/V at the lock voltage at tt, a model bandwidth of 0.51 MHz,
       and the lock voltage at ss sat at the bottom of the window, because the band came from the oscillator
       bench while the whole chain ran 19 MHz faster.
     - The band is chosen on the whole chain with the filter holding its preset. The varactor gates are
       AC-coupled in two bias groups for 141 to 162 MHz/V over vdd/2 ± 0.15 V, a 5 pF capacitor shunts the ripple
       on vctrl, and the filter is resized (design notes 1.2, 4.6 and 4.7).
     - The settle bench prints the gain at lock, the pump code and current, and the model bandwidth and peaking
       at each corner. Rows bandwidth and peaking (model bench, from the cells' measurements) at tt, ss and ff.
   * - DR-12
     - high
     - The pump's matching loop needs 1.7 to 2.7 µs after a cold bias, and a force start enabled the pump
       0.29 µs after the bias.
     - alrix_ctrl holds the pump enable for a bias-age count of 300 reference cycles on every path, force
       included. BIASCFG shortens it for a bench that starts with the pump's slow nodes preset. A prebias switch
       holds the pump's servo at its diode for the first quarter of the count (design note 7.9).
     - The force-from-cold and prebias cases of tb/alrix_ctrl_tb.sv, and the logic bench, which checks the bias
       age before every pump enable in every scenario (force_cold among them). Row cp_start (bench cp_start, run
       outside CI for time, met at tt, ss and ff).
   * - DR-13
     - medium
     - Enabling the pump pulled vctrl 4 mV down at ss, so a lag was corrected with the wrong sign.
     - The pump's units stay biased while it is off, and the PFD is held in reset by cp_en, which changes on the
       falling reference edge (design notes 7.10 and 10.3). The cycles bench still judges each correction
       against a run with no error.
     - cycle_sign at every corner. Row cp_enable_step at every corner (bench cp_enable), met in the CI rehearsal
       of 5c4120c.
   * - DR-14
     - high
     - The loop bench simulated about 8.7 µs of the whole deck, near 10 CPU hours.
     - One short run from a preset operating point, with BIASCFG and a LOCKCFG lock count of 48, and open runs
       only to trim the preset.
     - doc/attempts/lock_tt-1.rst to lock_tt-3.rst, which show the whole chain at 9.2 CPU s a simulated
       nanosecond at 6.25 ps steps, too slow for 70 minutes. The lock_tt rows stay in signoff/pending.
   * - DR-15
     - high
     - The preset came from the oscillator bench's tuning curve, so the loop started with a frequency error as
       well as the phase step.
     - The cycles bench trims the preset by the whole chain's measured frequency over the fit's slope, and the
       loop bench fits it from three open runs at once.
       The settle bench trims the filter's start voltage by short probe runs (design note 9.14). Each prints
       the frequency error it starts with.
     - lock_step and start_error_mhz of the settle bench, start_error_mhz of the cycles bench.
   * - DR-16
     - high
     - A 128-cycle count of the 400 MHz tap resolves only 6.25 MHz, so the gain count and the band choice err.
     - Fine counts from the first two stages of the divider.
     - alrix_tap counts the 400 MHz tap and reads the first two divider stages at both ends of each window, so a
       count resolves 1.56 MHz at the oscillator. The logic bench's window_phase scenario sweeps the window's
       phase over the oscillator's edges and checks every count within one 1.6 GHz cycle, and the band and pump
       code chosen.
   * - DR-17
     - medium
     - Agreement referred to the run's own final cycles reads 11 to 13 % for a perfect model.
     - The raw error is compared with the model plus the static offset that the pump measures at the same
       corner, run first in the same script.
     - agreement at every corner (settle bench).
   * - DR-18
     - medium
     - The model takes the plan's filter values scaled by corner, so a slip in the loop_filter cell moves no
       row.
     - The model bench measures the filter, the varactor load, the gain and the pump current on the cells.
     - The model bench measures each value through the corner's own netlists and prints bandwidth, peaking
       and lock_time, and the budget bench prints jitter. fault_loop_filter (R1 drawn at 12.1 µm instead of
       36.3 µm) fails row bandwidth in CI (DR-28).

4. Third review
===============

The cells and benches were read as built, with one CI run on a clean clone and its waveforms, and the whole loop
deck was profiled at tt. The plan was revised to match. The table gives each finding, the fix and the run or row
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-19
     - high
     - Tail code 15 to 16 at tt moved the oscillator by −6.35 MHz for 0.20 mA, and the tail mirrored ic_bias's
       reference branch about 80 times with no filter, so the bias's baseband noise became frequency noise that
       an estimate from the core pair alone would not see.
     - The pn bench takes every device of ic_bias, the tail DAC and the varactor bias as a source, with the
       measured pushing times each device's baseband noise. The tail DAC's diode carries 500 µA from a 450 µm
       output of ic_bias, and that output's gate is filtered by 1 MΩ rppd and 40 pF cap_cmim, bypassed for the
       first 0.5 to 0.8 µs so that the bias starts inside its age (design notes 2.5 to 2.7).
     - Row phase_noise (pn bench at ss), printed by source with the bias and tail devices among them. Row jitter
       (budget bench) at tt, ss and ff, whose oscillator share comes from the same estimate.
   * - DR-20
     - high
     - Static offsets of 10 to 42 ps over ten tt mismatch samples, against a lock window of 46 to 58 ps, so a
       part at 3σ may never declare lock or may chatter into recalibration.
     - Main and dummy steering switches of equal size, fed through code switches that the replica copies
       (design note 7.12). The dummy buffer's input pairs are 8 µm by 2 µm in place of 0.5 µm by 4 µm, and each
       unit's gates sit behind 20 kΩ. The lock window was widened by its redesign (design notes 8.6 to 8.8) to
       55 to 58 ps at tt and 44 to 75 ps over the four crossings. The pump bench measures the window in every
       mismatch sample and prints the margin over the larger of the sample's static offsets.
     - Row window_margin (pump bench, ten mismatch samples) at tt, ss and ff. With the window cell before its redesign, pump bench runs outside CI gave least margins of
       32.4 ps at tt over ten samples, 13.8 ps at ss and 41.9 ps at ff over four; the README gives the CI run's
       figures on the present cells. The settle bench on the tt sample of least margin stopped in its start
       trim, 0.907 MHz off after three probe runs (design note 9.19), so lock under mismatch is not yet shown
       and stays on the pending list as settle_mismatch.
   * - DR-21
     - medium
     - A pump code change moved a unit's bias gates between a rail and vp or nb, which kicked those nodes by
       30 to 36 mV and took 0.5 µs to recover.
     - Every unit stays biased, and the code steers its current to the steering switches or into the
       dummy node, so no gate moves between a rail and a bias (design note 7.12). The logic is unchanged.
     - Row code_step (cp_enable bench, steps 3 to 4 and 4 to 3 in lock against a twin at code 3) at tt, ss and
       ff. The logic bench checks, in each of its scenarios, that the calibration moves no band or pump code while
       the pump is enabled; a write under force is applied at once, as the code_step row's bench uses it.
   * - DR-22
     - medium
     - ngspice lowers trtol from 7 to 1 in a deck with an XSPICE device, which took the loop deck to 5.5 CPU s a
       simulated ns against 3.65. The loop deck held a second ref_buf beside pll_core's own, both driving ref.
     - `xtrtol=7` in the settle and loop decks, the settle deck's feedback edge smoothed and its step held to
       50 ps, one ref_buf (design note 9.17). The lock_tt reasons in signoff/pending name the deck's cost as what
       the three attempts measured.
     - The settle rows at tt, ss and ff in CI with each bench's CPU before and after in the README. The loop
       bench when it returns to CI.

5. Fourth review
================

The drawn divider and the cost of CI were reviewed from the CI run of 7dd40b8 on a clean clone, which took 106.1
minutes of wall time and 770 CPU minutes on 8 cores. The plan's section 8 was revised with a budget for each bench.
The table gives each finding, the fix and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-23
     - high
     - CI sat near its hard limit with the loop bench and the flow still outside it. signoff starts its runs in
       the order of the rows, so the ten-cycle run at ff started 35 to 37 minutes in and set the wall time, and
       benches that ran several ngspice at once took 1.15 to 1.45 times their CPU.
     - The locked rows are listed by their bench's cost, longest first. Every bench runs one ngspice at a time,
       and div2.toml runs after alrix.toml. Each bench's runs were cut to what its rows need and run side by side
       with the bench before (design notes 9.24, 9.25, 9.28 and 12.3 to 12.16).
     - Each bench's CPU at each corner and the CI rehearsal's wall time and total CPU, in the README's results.
       ci_wall_time stays on the pending list with its best figure, 73.96 minutes, after three attempts.
   * - DR-24
     - high
     - The loop bench restarts ic_bias and the tank from cold in each of its runs, about 57 % of its
       10,800 CPU s.
     - The loop bench's logic wrapper holds the bias on through reset, one trim run as in the cycles bench, and
       a closed run of about 1.07 µs.
     - The lock_tt rows in CI, with the bench's CPU printed, when the whole transistor loop joins CI. They stay
       on the pending list until then.
   * - DR-25
     - medium
     - The settle bench's model and its behavioural oscillator's control input took the filter and the varactor
       load from constants, so a slip in loop_filter or a wrong load moved the deck and not the model.
     - The settle bench takes the filter from the .ac fit of loop_filter and the load from the control-load run
       at that corner, in its model and in the control input of its behavioural oscillator. The oscillator's
       gain is seen by agreement_tt on the whole transistor loop.
     - agreement at tt, ss and ff (settle bench), which prints the fitted filter and the measured load.
   * - DR-26
     - medium
     - correct_sign asked only for a move of 0.1 ps, so a loop gain a hundred times low passed.
     - The cycles bench prints the lag's and the lead's moves after ten cycles and the model's move for the
       detector errors that the run saw, on the loop measured at the corner.
     - Row cycle_move (cycles bench), within 30 % at tt, ss and ff.
   * - DR-27
     - medium
     - The wire-load estimates of the schematic cells were 8 to 10 times below the drawn divider's extracted
       capacitance, and tspc_div16 must divide the top of the coverage at ss and ff, above where its bench stops.
     - Estimates scaled from the drawn divider's extracted nets, and a range row for tspc_div16 at least 5 %
       above half the top of the coverage at each corner.
     - Rows tspc_range_tt, tspc_range_ss and tspc_range_ff (tspc_range bench), and the duty rows, with the wire
       loads of c2c and tspc_div16 scaled from the drawn divider (design notes 6.6 to 6.8). The other cells'
       estimates are not yet scaled.
   * - DR-28
     - medium
     - fault_loop_filter moved a block row, filter_impedance, and no row of the model, because the model bench
       also ran the noise budget at a cost of about 19 CPU minutes a corner.
     - A budget bench of its own gives the jitter row, the model bench keeps the loop's parameters and the lock
       time, and fault_loop_filter fails bandwidth.
     - fault_loop_filter caught on bandwidth in CI; jitter at tt, ss and ff (budget bench).
