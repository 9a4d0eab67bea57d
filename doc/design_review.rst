=============================
Alrix design review
=============================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan.
Each finding below came with a failing case worked by arithmetic or a linear loop model. The table gives the
fix and the test or run that covers it now, or the part of the work that will bring that test.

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
     - tests/test_model.py gives 1.08 MHz, 1.06 dB and 59.7° for the plan values. The bandwidth and peaking rows
       come with the model bench. The first-cut values of the case itself are not in the plan, so that case has no
       test.
   * - DR-02
     - high
     - The preset could only pull vctrl to vss, so the band search measured every band below the control window.
     - loop_filter has vdd and cp_out, and an rppd divider presets every node to vdd/2 through its own switch.
       A lock time-out of 1000 reference cycles raises cal_fail.
     - Row preset_settle (bench loop_filter, from the opposite rails, 1 µs) at tt, ss and ff. The time-out case is
       in tb/alrix_ctrl_tb.sv. The cases with the target past a band end come with the band search.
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
     - Lock rows (settle and loop benches). static_offset comes with the pump bench.
   * - DR-05
     - high
     - The whole transistor loop takes about 45 minutes, past the 30 minutes a corner.
     - Every corner uses a settling run with a behavioural oscillator and ten cycles on transistors. The whole
       loop was to run in CI at tt, but the drawn-up circuit needed about 10 CPU hours as first built, so it runs
       outside CI with make loop until its short run fits (doc/attempts/).
     - lock, lock_step, lock_flag and agreement (settle bench, in CI at every corner), cycle_count and cycle_sign
       (cycles bench, outside CI). The lock_tt rows stay open.
   * - DR-06
     - medium
     - The loop bench's logic ran its own 10.8 µs sequence after reset, so a short run never closed the loop.
     - A force bit skips the bias wait and the searches, applies the override codes and releases the preset.
     - The settle and loop benches start through the force bit. lock_time comes with the model bench.
   * - DR-07
     - medium
     - A CML divider fed straight from the tank, whose DC level is vdd, cannot be biased.
     - div2 and both c2c buffers take the tank through cap_cmim with an rppd bias to their own common mode.
     - The vco, cycles and loop benches load the tank with the real div2 and c2c at every corner.
   * - DR-08
     - medium
     - One count of the feedback clock in 128 cycles is 25 MHz, so the band search can stop a band away.
     - Count the 400 MHz tap and finish with a 128-cycle count of the final band and its neighbour.
     - Comes with the band search and the self-checking logic bench.
   * - DR-09
     - medium
     - A tail DAC centred on 5 mA may miss the loaded tank's need, so cal_fail rises in a normal start-up.
     - Target of 0.8 V differential peak, DAC centred on the loaded tank's need, calibrated code at least four
       codes from either end.
     - Row tail_margin (vco bench) at every corner, with the code found by the transistor comparator.
   * - DR-10
     - medium
     - The oscillator's jitter share holds only at −112 dBc/Hz or better.
     - The budget plans −115 dBc/Hz.
     - Comes with the noise budget and the phase noise bench.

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
     - alrix_ctrl keeps the pump code at 3 outside force. The bandwidth rows over corners come with the model
       bench.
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
       at each corner. The bandwidth and peaking rows come with the model bench.
   * - DR-12
     - high
     - The pump's matching loop needs 1.7 to 2.7 µs after a cold bias, and a force start enabled the pump
       0.29 µs after the bias.
     - alrix_ctrl holds the pump enable for a bias-age count of 300 reference cycles on every path, force
       included. BIASCFG shortens it for a bench that starts with the pump's slow nodes preset. A prebias switch
       holds the pump's servo at its diode for the first quarter of the count (design note 7.9).
     - The force-from-cold and prebias cases of the logic bench (tb/alrix_ctrl_tb.sv). Row cp_start (bench
       cp_start, run outside CI for time, met at tt, ss and ff).
   * - DR-13
     - medium
     - Enabling the pump pulled vctrl 4 mV down at ss, so a lag was corrected with the wrong sign.
     - The pump's units stay biased while it is off, and the PFD is held in reset by cp_en, which changes on the
       falling reference edge (design notes 7.10 and 10.3). The cycles bench still judges each correction
       against a run with no error.
     - cycle_sign at every corner. Row cp_enable_step at every corner (bench cp_enable), still missed at ff.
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
     - Comes with the band search and the loop-gain setting in the logic.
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
     - Comes with the model bench and fault_loop_filter.
