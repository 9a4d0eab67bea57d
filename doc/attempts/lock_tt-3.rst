==========================================================
lock_tt, attempt 3: settled chain, bracketed preset
==========================================================

1. Bench
========

The loop bench runs pll_core with every analog block as transistors and alrix_ctrl co-simulated through d_cosim,
at 6.25 ps steps with trap, each run on one thread. This attempt keeps the short run of attempt 2 and changes the
sequence and the preset trim where attempt 2 found them wrong.

- The pump now holds its units biased while it is off, the PFD stays in reset until cp_en rises on a falling
  reference edge, and a prebias switch starts the matching loop (design notes 7.9, 7.10 and 10.3). The enable no
  longer moves the pump's bias nodes, and the detector makes no pulses before release.
- The bias age is 40 cycles (BIASCFG = 10), so the pump is enabled after reference edge 42 (0.42 µs). ic_bias
  restarts cold at edge 2, and the tank oscillates from about 130 ns, so 20 cycles left the chain still slowing at
  release.
- Three open runs, the pump held off, run at once at the fit's lock voltage and 60 and 120 mV below it. The whole
  chain's frequency is read over the last four fb periods before release, not an 80 ns mean, and a fit through the
  three runs gives the preset for zero error. The detector's phase at release is interpolated the same way.
- The reference jumps two edges before release (edge 40), not at edge 10, so the kicks of the reference on the
  tank land as in the open runs for all but the last two cycles. Open and closed runs use the same list-of-edges
  reference source.

The bench was run with ``signoff sim benches/long.toml loop --corner tt`` on the schematic.

2. Runs
=======

The table lists every run with the CPU time that ngspice reported. Each open run simulates 442 ns. The machine was
shared with other runs, which changes the wall time but not the CPU time.

=======================  =========  ==========  =========  ===================  ============
Run                      Preset V   CPU s       Steps      Chain error (MHz)    Detector (ps)
=======================  =========  ==========  =========  ===================  ============
tuning and pump runs     -          406         -          -                    -
loop_open0               0.54100    4053        154552     −8.202               −2427.0
loop_open1               0.60100    4013        155666     −1.012               −3522.4
loop_open2               0.66100    4093        156267     +5.986               −3789.6
=======================  =========  ==========  =========  ===================  ============

The fit put the preset at 0.60958 V and the reference jump at 6138.7 ps from edge 40, for a 250 ps step at release.
The closed run was started and then stopped unfinished: at the open runs' cost its 1.52 µs would have taken about
230 CPU minutes. No closed-loop figure comes from this attempt, and the best figures stay those of attempt 2.

3. Analysis
===========

With the tank oscillating through the whole run, the whole chain costs 9.2 CPU s a simulated nanosecond at tt, not
the 4.1 s of attempt 2's open runs, in which the tank ran only for the last 110 ns. The row needs at least the
bias age and 1.1 µs of closed loop. The closed run alone then takes 1.52 µs, about 233 CPU minutes, and even 1.1 µs
with no age takes 169 minutes. At this step 70 CPU minutes buy about 450 ns of the whole chain, less than the
settling time of a 1 MHz loop, before any trim run. The open runs of this attempt took 203 CPU minutes together.

So the loop bench cannot meet 70 CPU minutes at 6.25 ps steps on this circuit, and the three attempts show it. A
coarser step, fewer varactor instances or a lighter varactor model change what is simulated. Attempt 2 measured
merged varactor units moving the frequency by 17 MHz under the RF model, so none of them is used without its own
tuning fit and tank check, and none was measured on the whole deck here. The lock_tt rows stay in signoff/pending
with the figures of attempt 2, the only closed run of the whole loop so far.

The bracket itself worked as intended. The chain's error moved by 7.2 and 7.0 MHz for each 60 mV step, and the
fitted preset lies 18 mV above the middle run. The detector's phase at release did not move in proportion, by
1095 ps over the first step and 267 ps over the second, so a quadratic was needed to place the reference.
