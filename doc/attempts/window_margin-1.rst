====================================================
window_margin, attempt 1: trims of the pump's drive
====================================================

1. Aim
======

The row window_margin holds the lock window less the static offset at least 10 ps in each of ten mismatch samples
at tt, ss and ff. On the wire-loaded cells, with fb through tspc_div16's output stage and ref through ref_buf's
detector branch, it missed at ss: −23.95 ps in sample 8, 27.0 ps nominal (pump bench, schematic, run
int-pump-ss10, 2076 CPU s for the nominal run and ten samples on four cores).

2. Method
=========

The bench's three level runs at ss, tt and ff were run again by hand with changed cells, one ngspice a run, from
their folders of runs int-pump-ss10, int-pump-tt and int-pump-ff. Each gives the net charge into the filter a cycle
with ref and fb aligned at the detector, as the bench reads it, and 1 fC is 9 to 10 ps of offset at the pump's
96 to 109 µA. Each run took 24 to 30 CPU s.

3. Results
==========

The table gives the charge a cycle at the 0.57 V level, and at 0.30 V where it was run.

=================================================  ============  ============  ============
Drive                                              ss (fC)       tt (fC)       ff (fC)
=================================================  ============  ============  ============
As drawn (inv_2 on every output)                   2.36          −0.11         −0.37
inv_4 on up, upb, dn and dnb                       −1.73         −2.13
inv_4 on up and upb                                1.67          −0.93
inv_4 on dn and dnb                                −1.05         −1.33
inv_4 on dn alone                                  −1.77         −1.97
Up side from the flip-flop's Q_N                   3.42          1.37          0.46
No reset delay inverters                           2.29          −0.17         −0.42
Make-before-break through nor2, nand2 and buf_1    −5.11         −3.30         −0.31
As drawn, sink gate resistors shorted, 0.30 V      2.59
As drawn, 0.30 V                                   3.85          0.45          −1.12
=================================================  ============  ============  ============

4. Outcome
==========

No trim holds the charge within 1 fC at every corner, and the level dependence at ss, 3.1 fC from 0.30 to 0.84 V,
stays with each of them. Alrix design notes, section 7.16, gives the cause: both switches of a steering pair are
off near each edge, and the charge that the unit's nodes take in that gap comes back unequally. The mend that
followed, section 7.17 of the design notes, drives each pair make before break through skewed drivers, gives the
flip-flops like loads and the lock window taps of its own, and met the row at every corner.
