=====================================================
lock_tt, attempt 2: one short run from a preset state
=====================================================

1. Bench
========

The loop bench runs pll_core with every analog block as transistors and alrix_ctrl co-simulated through d_cosim,
at 6.25 ps steps with trap, on one thread. This attempt is the plan's short run. The deck starts from one DC
operating point with the following nodes preset by .ic:

- the loop filter (cp_out, vctrl and the C1 node) at the trimmed start voltage,
- the tank, with a 20 mV differential kick,
- the pump's bias filter (nb), its matching loop and dummy-branch loop with both amplifiers, and the slow nodes of
  ic_bias, at their operating point with the bias on, the pump enabled and its output at the start voltage.

No current flows in RF once the bias has aged, and both loops of the pump have then balanced at the output
voltage, so the operating point is the state that the 300-cycle age leaves. A 3 µs run of the pump and ic_bias
at tt from a cold bias, with the pump held off as through the age, ended within 0.2 mV of it on every preset node.

alrix_ctrl gets its writes through loop.preset_writes. Force is written first, at reference edge 1, then BIASCFG,
the band, tail and pump codes and LOCKCFG. The bias is on from edge 2 and the pump is enabled at edge 22 (0.222 µs),
after a bias age of 20 cycles (BIASCFG = 5). The lock count is 48 (LOCKCFG). Open runs of the same deck with the
pump held off trim the filter preset by the whole chain's frequency error, and the last of them places the
reference for a step of 250 ps at release. The closed run then continues for 1.1 µs after release.

2. Changes from the first cut
=============================

The bench had never run, because pump.settled_nodes did not exist. It now solves the operating point above
(one op analysis, under 1 s) and returns the .ic lines. Three changes to the sequence followed from short runs of
the pump and ic_bias alone at tt.

- alrix_ctrl keeps the bias off and the filter preset on until it leaves IDLE. With force written last, at
  edge 6, the bias came on at edge 7 and the preset divider pulled the filter towards vdd/2 for 70 ns. Force is
  now written first.
- The enable of ic_bias pulls its own nodes to the rails while the logic is in reset, so the bias restarts cold
  at edge 2 whatever its presets. Its mirror gates are within 1 % about 160 ns later, and the pump's nb, which the
  reset also drags down, lags ib_cp by RF·CB = 40 ns. With 12 cycles of age nb was 22 % low at release and with
  20 cycles 7 % low, so the age was raised to 20 cycles.
- The trim takes a secant step from its third run on, because the preset divider still pulls the start towards
  vdd/2 for the 22 ns before force takes effect, and the first run's gain step overshoots.

3. Cost probes
==============

The 20 ns probe of the loop deck itself does not show the cost of the running loop, because the bias, and with
it the tank, is off for most of it. The cycles deck, which holds the same transistors with the bias on from its
operating point and no logic, was probed for the same 20 ns. The table gives both.

=====================  =======  ===========  ==========  =========
Probe (20 ns, tt)      CPU s    Time points  Iterations  CPU s/ns
=====================  =======  ===========  ==========  =========
loop deck              40.7     3346         8653        2.0
cycles deck            66.0     4539         16569       3.3
=====================  =======  ===========  ==========  =========

The cycles deck costs 3.3 CPU s a simulated nanosecond, against 4.1 in attempt 1, with 3.65 Newton iterations a
point. No solver option was tried.

4. Runs
=======

The bench was run with ``signoff sim benches/long.toml loop --corner tt``. Every run is listed below with the CPU
time that ngspice reported.

======================  ===========  =========  ========
Run                     Simulated    CPU s      Steps
======================  ===========  =========  ========
tuning and pump runs    short decks  about 410  -
loop_open0 (0.66100 V)  242 ns       944        72203
loop_open1 (0.59679 V)  242 ns       1084       71896
loop_open2 (0.57654 V)  242 ns       993        71756
loop (closed)           1.322 µs     8064       525414
whole bench                          11494
======================  ===========  =========  ========

The open runs left the whole chain +9.731, +2.333 and +0.074 MHz from the target. The closed run cost 6.1 CPU s a
simulated nanosecond, more than the probes, and the bench as a whole 191.6 CPU minutes. The target of 70 minutes
was not met, by a factor of 2.7, and the closed run alone exceeds it.

5. Figures
==========

The bench printed the figures below, all from the schematic at tt.

===================  ==========  ==================
Figure               Value       Row
===================  ==========  ==================
step_ps              892.2       lock_tt_step met
hold_error_ps        12.83       lock_tt missed
lock_flag            0           lock_tt_flag missed
agreement_pct        58.15       agreement_tt missed
power_mw             10.24       power met
start_error_mhz      0.074
offset_ps            5.96
release_us           0.2284
model_bandwidth_mhz  1.028
===================  ==========  ==================


6. Analysis
===========

The step at release was 892 ps, not the 250 ps aimed at. In the closed run the detector error was already near
900 ps from edge 10, where the reference jump applies, so the fb edges before release were not those of the last
open run, although the two decks differ only in the jump and the pump-enable bit. The reference also clocks
amp_det and drives the detector and pump switches, and a likely cause is that their kicks on the tank and on vctrl
land at another phase once the reference has moved. This was not examined further. The loop then took the whole
1.1 µs to pull the error from 930 ps to 115 ps, did not declare lock, and the settled deviation of 12.8 ps is the
tail of that response, not a hold error.

The open runs also showed that the chain had not settled at release. The whole deck restarts from a cold bias at
edge 2, the tank starts to oscillate only near 130 ns, and the fb frequency still fell by about 1 MHz every 30 ns
at 230 ns. The trim sets the mean over the last 80 ns to the target, so the chain was about 2 MHz slow at release
and still slowing.


7. Proposals
============

Economies that change the circuit were not used. Merging the 32 varactor units into four instances of the
same total width and finger count cut a 12 ns oscillator run at tt from 18.0 to 13.4 CPU s (25 %), but moved the
frequency at 0.661 V from 3.19992 to 3.21718 GHz, so under the RF model it is not the same circuit and would need
a new tuning fit and a Q check. Attempt 1 measured the quasi-static varactor model at 10.2 s against 17.3 s on a
12 ns oscillator run. Neither was measured on the whole deck.

The sequence needs a longer age than the plan's, of about 30 to 40 cycles, for ic_bias, the pump's matching loop
and the tank to settle after the restart at edge 2, and the trim should read the chain's frequency over the last
few fb periods before release rather than an 80 ns mean. The reference placement must be checked in the closed
run itself. At the measured cost none of this fits in 70 minutes.

Noticed and left alone: enabling a fully settled pump at tt with its switches off kicks vp by 33 mV and the
replica node by 0.35 V, and the matching loop takes about 0.5 µs to recover. No solver option was tried.
