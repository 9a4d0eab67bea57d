=======================================================================================
ci_wall_time, attempt 3: the shared calibration, the model, pump, window and noise runs
=======================================================================================

1. Aim
======

The plan's budget for CI (Alrix architecture, section 8) is at most 65 minutes of wall time and 500 CPU minutes
of user time on 8 cores for `.ci/run` on a clean clone, without the loop bench. Attempt 2 reached 78.1 minutes and
500.4 CPU minutes. Its rows took 59.8 minutes and its planted faults 15.9 more, two runs of the model bench one
after the other.

2. What was changed
===================

Each change was run side by side with the bench before it, both started together; the figures of both are in the
Alrix design notes, sections 12.11 to 12.15.

- The shared calibration fits its cubic through four tone runs and no longer runs vdd/2: one run of 20 to 29 CPU s
  less in each of its 13 runs in CI, the lock voltage within 0.64 mV and the gain within 0.12 %.
- The model bench starts its lock-window search from each corner's first errors on the bisection's grid, runs the
  eight pump codes in one session and reads the band ends in short runs: 500.8 to 451.2 CPU s at ff and 457.8 to
  430.6 at tt, with the rows' figures unchanged.
- The pump bench's level runs end with their two-cycle window and read the ripple over its first cycle: 190.7 to
  180.8 CPU s at tt and 189.0 to 180.1 at ss, the offsets within 0.13 ps.
- The lock_window deck drops a fixed list of errors that its bisection never used: 215.7 to 131.6 CPU s at tt,
  with the same figures.
- The phase-noise estimate's kick runs take 150 steps a cycle instead of 200: the budget bench 869.3 to 772.4 CPU s
  at tt, each source within 0.022 dB.

Tried and not taken: a tuning fit from one staircase run (attempt 2), ten kick phases, 100 steps a cycle, a 2 ns
kick start, level runs of one cycle or with a later start, other lock-window trial layouts and shorter gain runs in
the pump bench (design notes 12.13 and 12.15). A per-corner bias age in the settling bench was not tried, because
the age is the register value that the chip's start-up writes at every corner.

3. Result
=========

`.ci/run` on a clean clone of 5c4120c, with an empty HOME and nothing else on the host, passed (SIGNOFF OPEN for
alrix.toml) in 73.96 minutes of wall time and 481.9 CPU minutes of user time on 8 cores, as `time .ci/run` reported
them: 1.1 minutes of build and tests, 58.4 minutes for the rows, about 12 minutes for the planted faults and 2.4
minutes for div2.toml. The CPU is within the plan's 500 minutes; the wall time is 8.96 minutes over its 65. The
bench figures that were read from the run are in the Alrix design notes, section 12.16; the rest were lost with the
run's folder when the machine restarted.

4. What it showed
=================

The cuts took 18.5 CPU minutes and 4.1 minutes of wall time off attempt 2, although the vco, settle and ten-cycle
benches, whose only change was a calibration 20 to 29 CPU s shorter, took from 1 % less to 24 % more CPU than in
attempt 2's rehearsal, on a slower host. The rows alone fill the 8 cores
for 58.4 minutes, and the fault on the bandwidth row then runs the model bench at ss and ff one after the other.
Keeping to 65 minutes would need about 70 CPU minutes, 15 % of the rows' CPU, taken from the ten-cycle bench and the
pump's samples, which hold nearly half of it and run at the tolerances their rows need, or rows, samples or corners
dropped, which the plan does not allow. With the CPU variation of 10 to 25 % between hosts and runs, a further cut of
that size would still not hold the limit on every run. ci_wall_time stays pending with 73.96 minutes as its best
figure after three attempts; the loop bench of the last part of the specification raises the budget to 85 minutes.
