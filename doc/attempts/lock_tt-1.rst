==========================================
lock_tt, attempt 1: run time of the loop
==========================================

1. Rows
=======

lock_tt, lock_tt_flag, lock_tt_step, agreement_tt and power come from the loop bench, the whole loop with every
analog block as transistors and alrix_ctrl co-simulated, 3 µs at 6.25 ps steps with trap at tt.

2. What was run
===============

The deck of the loop bench without its logic (spice/pll.spice with fixed codes, the open-loop run of the cycles
bench) was run for 20 ns at tt on one thread, on the schematic netlists of this revision. ngspice reported 3613
accepted time points, 14316 transient iterations and 81.9 s of analysis time, of which 67.9 s were spent loading
the matrix (device evaluation).

3. Analysis
===========

At 4.1 s of CPU per nanosecond, 3 µs take about 3.4 hours. That figure understated the bench as it was built. The
bench first ran the whole deck up to two reference cycles before release to place the reference (about 3 µs),
then ran it again through 3 µs of pump-off wait and 2.7 µs of closed loop, about 8.7 µs of the whole deck in all,
or near 10 CPU hours. That is far over the 60 minutes that the plan gave the bench and over the 2 hours of a whole
CI run, so the loop bench stood outside the CI configuration (benches/long.toml, run by make loop) and its rows
stayed in signoff/pending.

The plan estimated 45 minutes from 300 transistors at 3.1 ms a step. The drawn-up circuit holds about 650 PSP
devices, with the kit cells of the PFD, the lock window and the logic buffers counted, and the 32 varactor units
use the kit's non-quasi-static RF model. Each time point takes about four Newton iterations of 5.7 ms.

4. Not yet tried
================

Fewer varactor units or a quasi-static varactor model would cut the device time by about a third (a 12 ns
oscillator run took 10.2 s instead of 17.3 s with rfmode=0), but the RF model is the one the tool notes prescribe
for the varactor, so it was kept. A shorter run needs the loop to settle and count 64 cycles of lock sooner than
a bandwidth near 1 MHz allows. Neither closes the factor of three on its own.
