==================================================================
ci_wall_time, attempt 1: every bench cut to the runs its rows need
==================================================================

1. Aim
======

The plan's budget for CI (Alrix architecture, section 8) is at most 65 minutes of wall time and 500 CPU minutes
of user time on 8 cores for `.ci/run` on a clean clone, without the loop bench. The CI run of 7dd40b8 took 106.1
minutes and 770 CPU minutes.

2. What was changed
===================

Each change was run side by side with the bench before it, at one corner, both started together; the figures of
both are in the Alrix design notes, sections 9.22, 9.24, 9.25 and 12.3 to 12.6.

- Every bench runs one ngspice at a time, and div2.toml runs after alrix.toml.
- The noise budget became a bench of its own, and the model bench no longer runs the noise.
- The enable deck enables the pump after two cycles instead of ten: 1172 to 537 CPU s at tt.
- The shared calibration starts its tail and band searches from the codes found at each corner: 431, 428 and 506 to
  223, 238 and 248 CPU s at tt, ss and ff, with the same codes.
- The vco bench's band table steps vctrl at 5 ns and reads 1 ns windows: 892 to 747 CPU s at tt.
- The pump bench's window search starts from the races of its mid-level run, its gain search from the corner's
  band: 309.8 to 208.3 CPU s at tt.
- The settling bench presets the pump's nodes, ages the bias 128 cycles and probes short: 1831 to 874 CPU s at tt.
- The ten-cycle bench sets its preset by a 30 ns probe and one trim run: 2994 to 2594 CPU s at tt.

3. Result
=========

`.ci/run` on a clean clone of 5cbba34, with an empty HOME and no other run on the host, passed (SIGNOFF OPEN for
alrix.toml, SIGNOFF PASS for div2.toml) in 84.4 minutes of wall time and 552.7 CPU minutes of user time. Each
bench's CPU in that run is in the Alrix design notes, section 12.7. The ten-cycle bench took 3224, 2909 and 3419
CPU s at tt, ss and ff against its budget of 1500, and the model, vco, budget and pump benches each stood a little
over their rows of the plan's table.

4. What it showed
=================

signoff starts the runs in the order of the rows and plants the faults after the last, so once the longest runs
start first, the wall time follows the total CPU: about the rows' CPU over eight cores, then the fault on the model
bench's bandwidth row, which runs the model bench at three corners, then div2.toml. Cutting the ten-cycle bench
alone to its budget would not reach 65 minutes; the total must fall.
