===========================================================================
ci_wall_time, attempt 2: the ten-cycle trim run folded, level runs shorter
===========================================================================

1. Aim
======

The plan's budget for CI (Alrix architecture, section 8) is at most 65 minutes of wall time and 500 CPU minutes
of user time on 8 cores for `.ci/run` on a clean clone, without the loop bench. Attempt 1 reached 84.4 minutes and
552.7 CPU minutes, with the ten-cycle bench at twice its budget.

2. What was changed
===================

Each change was run side by side with the bench before it at one corner, both started together; the figures of
both are in the Alrix design notes, sections 9.28, 12.8 and 12.9.

- The ten-cycle bench's open trim run is folded into its run with no error, which gives the chain's mean frequency
  over the ten cycles, and the probe measures ref_buf's delay: 2723.9 to 2100.8 CPU s at tt, with the moves
  within 0.16 ps.
- The pump bench's level runs read two cycles instead of three and end one period earlier: 412.0 to 375.5 CPU s
  at tt and 349.3 to 291.4 at ss, the offsets within 0.074 ps.
- The shared calibration's tuning fit from one staircase run instead of five tone runs was tried: 407.7 to
  349.0 CPU s for the model bench at tt, but its levels read up to 2.5 MHz low and its lock voltage 13.7 mV off, so
  it was not taken.

3. Result
=========

`.ci/run` on a clean clone of fac29be, with an empty HOME and no other run on the host, passed (SIGNOFF OPEN for
alrix.toml, SIGNOFF PASS for div2.toml) in 78.1 minutes of wall time and 500.4 CPU minutes of user time. Each
bench's CPU in that run is in the Alrix design notes, section 12.10. The ten-cycle bench took 2309, 2100 and 2484
CPU s at tt, ss and ff against its budget of 1500.

4. What it showed
=================

The rows took 59.8 minutes and the planted faults 15.9 more. The fault on the bandwidth row runs the model bench at
tt, ss and ff, two at a time, and the run at ff started only when ss had ended, so the model bench's cost at ss and
ff, one after the other, sets the tail while six or seven cores stand idle. A cut of the model bench's own runs
shortens that tail twice over, and the rows' 59.8 minutes must fall too: the ten-cycle bench (115 CPU minutes) and
the pump's 30 mismatch samples (111 CPU minutes) hold 45 % of the total.
