==========================================
Alrix block benches at the range crossings
==========================================

The specification's three corners pair slow transistors with 1.14 V, 125 °C and worst-case passives, and fast
transistors with 1.26 V, −40 °C and best-case passives. Its ranges allow other pairings, and four of them are the
crossings below. Each block's shortest bench was run once at each crossing, outside CI, on the schematics with their
estimated wire loads and junction areas. The runs were made before the divider was drawn, so every figure here is a schematic figure.

1. Crossings
============

The crossings are corners of benches/crossings.toml, which takes in signoff/alrix.toml whole and adds the benches
that it does not run. The table gives them.

=========  ===========  ==========  ================  ===============
Crossing   Transistors  Supply (V)  Temperature (°C)  rppd, cap_cmim
=========  ===========  ==========  ================  ===============
ss_cold    ss           1.14        −40               wcs
ff_hot     ff           1.14        125               bcs
ss_bcs     ss           1.14        125               bcs
ff_wcs     ff           1.26        −40               wcs
=========  ===========  ==========  ================  ===============

Every run is ``signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1`` with its own folder under
build/signoff (crossings-BENCH-CROSSING), and each figure below names that folder. A suffix marks a later run on
changed cells or benches, -final for the mended divider and buffer, and -2 for the present bias and tail DAC and for
the div2 bench with its 3.72 GHz case. Rows with mismatch samples ran with them (duty 30 samples). The CPU of a run
is the user and system time of signoff sim and every ngspice process below it, and it is given for the whole run,
samples included.

The 44 runs that section 2 records, one for each block and crossing, took 6494 CPU s (1.8 h) at one ngspice process
each. The vco bench took 2904 s of it and the duty bench 1816 s, about 780 s of it for the row duty_cold at ff_hot,
ss_bcs and ff_wcs. The earlier runs at the crossings that later cells or benches replaced took 953 CPU s, the runs
at tt, ss and ff for section 3 and for reference 3531 CPU s, and the 53 trial runs of the duty mend 4731 CPU s, so
the crossings have cost about 15700 CPU s (4.4 h) so far. The CPU of the two runs at tt and ss before the mend was
not logged. Two pump runs on an earlier revision of the pump (531 CPU s) are not used. The pump crossings of
section 2.8 took 1144 CPU s for the pump bench and about 3770 s for cp_enable. The host ran other work at the same time, so a run's CPU can be up to twice what it
would be on an idle host.

2. Results
==========

2.1 Bias
--------

The ic_bias bench raises the supply over 1 µs, asserts en 0.2 µs later, releases it at 5 µs and asserts it again at
7 µs. ib_tail drives the tail DAC at code 15 with its tail held at 0.65 V, and the other outputs drive diodes. No
row holds the bias. It must start and restart within the sequencer's 1 µs bias wait, bring the tail within half a
DAC step of its operating point 1 µs after en (about 3 % at code 15), and pass only leakage while disabled. The
ratio of ib_tail to the specific current at the core length shows how closely the core's inversion coefficient is
held, and it is given against tt. The table gives the figures of the present cell, with its 1 MΩ and 40 pF tail
filter (runs crossings-ic_bias-CROSSING-2 and crossings-ic_bias-tt-2).

========================================  =======  =======  =======  =======  =======
Figure                                    tt       ss_cold  ff_hot   ss_bcs   ff_wcs
========================================  =======  =======  =======  =======  =======
ib_tail (µA)                              562.3    232.7    1119.2   722.6    427.7
ib_tail against tt                        1        0.41     1.99     1.29     0.76
Tail at code 15 (mA)                      4.76     2.05     9.01     5.84     3.78
ib_cp (µA)                                25.0     16.7     38.2     35.2     19.1
ib_cml (µA)                               49.9     33.3     76.4     70.3     38.3
ib_cmp (µA)                               20.0     13.3     30.6     28.2     15.3
ib_tail per specific current, against tt  1        0.80     1.23     1.03     1.03
en to 90 % of ib_tail, start (µs)         0.22     0.44     0.18     0.27     0.18
en to 90 % of ib_tail, restart (µs)       0.22     0.44     0.18     0.27     0.18
Tail error 1 µs after en, start (%)       0.30     0.33     2.53     1.19     0.42
Tail error 1 µs after en, restart (%)     0.30     2.03     2.53     1.15     0.42
Supply (mW)                               1.32     0.55     2.44     1.63     1.04
ib_tail while disabled (nA)               1.2      0.05     371      78       0.90
CPU (s)                                   5.8      7.7      5.6      5.4      6.5
Verdict                                   met      met      met      met      met
========================================  =======  =======  =======  =======  =======

The reference follows the specific current, so ib_tail spans 0.41 to 1.99 of typical over the crossings while the
core's inversion coefficient stays within 0.80 to 1.23 of typical. The tail DAC and the amplitude search take up the
rest (section 2.3). The largest tail error, 2.53 % at ff_hot, stays below half a DAC step, and the 371 nA that
flows at ff_hot while disabled is 0.03 % of the enabled current.

2.2 Tail DAC
------------

The tail_dac bench sets each of the 32 codes from an ideal 500 µA bias, about what ic_bias gives at typical, with
the tail held at 0.6 V. It fits a straight line over every code and measures the output resistance at code 16 and
the loss at code 31 with the tail at 0.4 V. No row holds the DAC alone. It must be monotonic, and its range against
the tank's need is judged on the vco bench by the row tail_margin, at least 4 codes from either end (section 2.3).
The table gives the figures of the present cell (runs crossings-tail_dac-CROSSING-2), with the calibrated code
from the vco runs of section 2.3.

==========================================  =======  =======  =======  =======
Figure                                      ss_cold  ff_hot   ss_bcs   ff_wcs
==========================================  =======  =======  =======  =======
Code 0 (mA)                                 0.291    0.349    0.299    0.307
Code 16 (mA)                                4.303    4.613    4.381    4.544
Code 31 (mA)                                8.050    8.600    8.196    8.502
Step of the straight-line fit (µA)          250.3    266.1    254.7    264.3
Least step (µA)                             249.4    265.0    254.0    263.4
Integral nonlinearity (LSB)                 0.019    0.015    0.015    0.019
Output resistance at code 16 (Ω)            489      574      590      471
Loss at code 31 with the tail at 0.4 V (%)  10.2     8.2      8.4      10.0
Calibrated code on the vco bench            23       9        14       14
Codes from the nearer end                   8        9        14       14
CPU (s)                                     2.6      1.6      2.1      2.3
Verdict                                     met      met      met      met
==========================================  =======  =======  =======  =======

The slow and cold crossing was listed as open after an early reading put ic_bias's reference at 0.40 of typical
there, with code 31 giving only 3.84 mA (Alrix design notes, section 2.4). The DAC's diode and ic_bias's output
device have since been scaled to 500 µA for the oscillator's noise, which keeps their ratio, and the reference at
ss_cold is still 0.41 of typical (section 2.1). The vco bench run at the crossing calibrates at code 23, 8 codes from
the top, with 774 mV of swing (crossings-vco-ss_cold-final), so the DAC's range covers the tank's need there and the
case is closed.

2.3 Oscillator
--------------

The vco bench calibrates the tail code against the transistor amplitude comparator at band 16 and then sweeps
every band over the control window, with ic_bias, div2, both buffers and the feedback divider on the tank. Its rows
hold the continuous coverage from at most 3.12 GHz to at least 3.28 GHz, at least 1 MHz of overlap between adjacent
bands, and a calibrated tail code at least 4 codes from either end (tail_margin). The table gives the figures with
the mended divider and buffer.

======================================  =======  =======  =======  =======
Figure                                  ss_cold  ff_hot   ss_bcs   ff_wcs
======================================  =======  =======  =======  =======
Lowest covered frequency (GHz)          2.818    2.943    2.996    2.769
Highest covered frequency (GHz)         3.542    3.627    3.711    3.475
Least overlap of adjacent bands (MHz)   37.5     53.6     49.9     52.4
Calibrated tail code                    23       9        14       14
Codes from the nearer end               8        9        14       14
Swing at band 16 (mV, diff. peak)       774      740      788      821
Oscillator, bias and divider (mA)       6.82     12.37    10.68    8.68
CPU (s)                                 793      721      655      734
Verdict                                 met      met      met      met
======================================  =======  =======  =======  =======

Every run is crossings-vco-CROSSING-final, made on the present ic_bias, with its 1 MΩ and 40 pF tail filter, and
the present tail DAC. The coverage at ss_bcs reaches 3.711 GHz, above the 3.6 GHz of the divider's own row, so the
div2 bench also drives the divider at 3.72 GHz (section 2.5).

2.4 Amplitude detector
----------------------

The amp_det bench raises a 3.2 GHz tank swing in steps behind 300 Ω until the comparator trips. The row amp_trip
holds the trip between 700 and 900 mV of differential peak, and the comparator must answer within two reference
cycles. The table gives the figures (runs crossings-amp_det-CROSSING).

==================================  =======  =======  =======  =======
Figure                              ss_cold  ff_hot   ss_bcs   ff_wcs
==================================  =======  =======  =======  =======
Trip, differential peak (mV)        752      760      764      828
Answer to a rising swing (cycles)   0.54     0.52     0.53     0.52
Answer to a falling swing (cycles)  1.53     1.52     1.53     0.52
Power (µW)                          38.7     53.8     47.5     51.7
CPU (s)                             122      105      118      113
Verdict                             met      met      met      met
==================================  =======  =======  =======  =======

2.5 Divider and output buffer
-----------------------------

The div2 bench drives the divider from a tank-like source through 300 Ω and its coupling capacitors, at 2.86, 3.2,
3.59 and 3.72 GHz with 0.4 V and 0.25 V peak a side, from an ideal 50 µA bias. It must divide by exactly 2 in every
case. The c2c bench drives one buffer from a CML source at 1.6 GHz and one from the tank at 3.2 GHz, each into
100 fF. The duty bench holds div2, both buffers and the feedback divider on ic_bias, and its rows duty and
duty_mismatch hold the 1.6 GHz output between 47 and 53 % at nominal and at mean ±3σ of 30 mismatch samples. The
table gives the figures of the mended cells (section 3), from the runs crossings-div2-CROSSING-2 and
crossings-c2c-CROSSING-final and crossings-duty-CROSSING-final.

=============================================  ===========  ===========  ===========  ===========
Figure                                         ss_cold      ff_hot       ss_bcs       ff_wcs
=============================================  ===========  ===========  ===========  ===========
div2 ratio, every frequency and drive          2            2            2            2
div2 swing at 3.2 GHz, 0.4 V (mV, diff. peak)  434          382          344          492
div2 least swing, every case (mV)              375          327          284          433
c2c duty at 1.6 GHz (%)                        49.82        50.25        49.93        50.13
c2c duty at 3.2 GHz (%)                        49.35        50.29        48.85        49.97
c2c rise, 10 to 90 % into 100 fF (ps)          81.3         59.7         91.8         45.8
Duty, nominal (%)                              50.03        50.05        49.83        50.12
Duty, mean ±3σ of 30 samples (%)               48.21–51.89  49.20–51.15  48.91–50.98  49.45–50.93
CPU, div2 and c2c (s)                          6.9, 13.1    6.7, 11.0    6.4, 10.8    6.7, 17.5
CPU, duty (s)                                  247          542          499          528
Verdict                                        met          met          met          met
=============================================  ===========  ===========  ===========  ===========

At ff_hot, ss_bcs and ff_wcs the duty run also held the row duty_cold, which repeats the crossing at −40 °C. It gave
49.16 to 50.96 % and 48.41 to 52.20 % at the first two, and at ff_wcs, already at −40 °C, the same figures as
duty_mismatch. That doubles the CPU of those three runs. Before the mend, the duty cycle at ss_cold was 54.04 % at
nominal (crossings-duty-ss_cold) and its 30 samples spread from 12.1 to 77.6 %, with one sample that stopped
toggling. The other three crossings met both rows with the first cells. The duty runs at ss_cold, ff_hot and ss_bcs
were made before ic_bias's tail filter took its present values, a change to the tail output alone that leaves ib_cml
as it was.

2.6 Feedback divider
--------------------

The tspc_div16 bench drives three dividers through a kit inverter with 40 ps edges, at 1.43, 1.6 and 1.8 GHz, with
each output on a PFD flip-flop's clock and each tap on a logic gate. No row holds the divider. It must divide by
exactly 16 over that range, and tap400 must follow tap800 by 0 to 500 ps, the stage delay over which the logic's
counts stay within one cycle (Alrix design notes, section 10.6). The table gives the figures (runs
crossings-tspc_div16-CROSSING).

==========================  =======  =======  =======  =======
Figure                      ss_cold  ff_hot   ss_bcs   ff_wcs
==========================  =======  =======  =======  =======
Output from 1.43 GHz (MHz)  89.37    89.38    89.37    89.37
Output from 1.6 GHz (MHz)   100.0    100.0    100.0    100.0
Output from 1.8 GHz (MHz)   112.5    112.5    112.5    112.5
tap400 from 1.6 GHz (MHz)   400.0    400.0    400.0    400.0
tap800 to tap400 (ps)       202.3    124.5    204.3    105.9
Stage to tap800 (ps)        134.4    88.2     136.0    70.6
Stage to tap400 (ps)        148.1    95.5     148.5    76.8
Power at 1.6 GHz (µW)       87.4     93.0     87.3     112.3
CPU (s)                     43.6     42.4     46.9     47.4
Verdict                     met      met      met      met
==========================  =======  =======  =======  =======

2.7 Phase detector and lock window
----------------------------------

The pfd bench drives three detectors from one reference through kit buffers, with fb at zero error and 200 ps
leading and lagging, and every output loaded by 10 fF of pump gate. No row holds the detector. Both outputs must
reach the rails, the difference of the up and dn widths must follow the error, and the overlap in lock must be long
enough for the pump to switch fully, which the pump bench judges. The table gives the figures (runs
crossings-pfd-CROSSING).

=========================================  =======  =======  =======  =======
Figure                                     ss_cold  ff_hot   ss_bcs   ff_wcs
=========================================  =======  =======  =======  =======
Overlap at zero error (ps)                 627.0    429.7    652.0    334.3
Up less dn, ref leading by 200 ps (ps)     205.6    204.0    205.1    203.4
Dn less up, ref lagging by 200 ps (ps)     201.4    200.2    200.9    200.4
Worst skew of a complementary output (ps)  7.4      4.1      4.1      1.8
Least swing against vdd                    1.08     1.04     1.05     1.05
CPU (s)                                    60.9     52.1     63.6     65.4
Verdict                                    met      met      met      met
=========================================  =======  =======  =======  =======

The lock_window bench runs the detector and the window together, and by a bisection of the error it finds the difference
of the up and dn widths at which late is set, with ref leading and lagging. The rows window_lead and window_lag hold it
between 25 and 85 ps, and the bench resolves about 5 ps. The first cell, whose window was one RC delay less the sampling
flip-flop's setup time, missed both rows at ss_bcs. The present cell races a long RC branch of one pulse against a short
branch of the other in a symmetric NOR pair (Alrix design notes, sections 8.6 to 8.8). The table gives both cells at the
crossings, the first cell's runs crossings-lock_window-CROSSING and the present cell's runs win-CROSSING (and win-tt,
win-ss and win-ff at the three corners, where the present cell gives 58.1 and 55.1 ps, 64.2 and 64.4 ps, and 51.9 and
50.8 ps). Those runs also ran a fixed list of four errors on each side before the bisection, which the bench no longer
runs, so their CPU is that of the longer deck.

===============================  =======  =======  =======  =======
Figure                           ss_cold  ff_hot   ss_bcs   ff_wcs
===============================  =======  =======  =======  =======
First cell, ref leading (ps)     74.8     31.9     17.6     77.1
First cell, ref lagging (ps)     74.8     30.0     18.6     75.9
Present cell, ref leading (ps)   74.8     52.6     48.7     67.0
Present cell, ref lagging (ps)   74.8     50.2     44.1     65.8
Present cell, CPU (s)            203      183      182      202
Verdict, present cell            met      met      met      met
===============================  =======  =======  =======  =======

The pump bench measures the window again with the pump's gates as the detector's load, and the row window_margin
holds it 10 ps beyond the static offset of every mismatch sample at tt, ss and ff.

2.8 Charge pump
---------------

The pump bench runs the detector, the pump and the filter as transistors with the oscillator's gain, and gives the
reference spur, the static offset at three control voltages, and the lock window again with the pump's gates as the
detector's load. The cp_enable bench gives the vctrl step at pump enable and after a pump code step, each against a
twin pump. The rows hold the spur at most −42 dBc and each step at most 1 mV. The offset row, at most 10 ps, is a
stretch row of the specification, printed and gating nothing. The pump bench ran without mismatch samples. The table
gives the figures of the present pump cell (runs crossings-pump-CROSSING-3 and crossings-cp_enable-CROSSING-3, all
eight side by side with three cp_start runs on the 8 cores, each run one ngspice process at a time).

==============================================  =======  =======  =======  =======
Figure                                          ss_cold  ff_hot   ss_bcs   ff_wcs
==============================================  =======  =======  =======  =======
Reference spur (dBc)                            −104.0   −99.1    −96.6    −104.1
Static offset, worst of three levels (ps)       11.86    5.36     10.75    8.05
Window with the pump as load, ref leading (ps)  71.1     50.8     45.1     66.8
Window with the pump as load, ref lagging (ps)  72.8     47.1     44.9     65.6
Window margin over the offset (ps)              59.3     45.5     34.4     57.5
Pump current, up and dn (µA)                    64.1     146.9    129.5    78.4
vctrl step at pump enable (mV)                  0.0024   0.0116   0.0110   0.0017
vctrl step after a code step (mV)               0.73     1.09     1.25     0.70
CPU, pump (s)                                   301      266      271      306
Time, cp_enable (s)                             1109     832      899      934
Verdict, binding rows                           met      missed   missed   met
Verdict, stretch offset row                     missed   met      missed   met
==============================================  =======  =======  =======  =======

The pump bench prints its own CPU. The cp_enable figure is ngspice's elapsed time for the run, one process on a
core of its own beside seven others. The window with the pump as load leaves at least 34.4 ps beyond the offset at
every crossing, the least at ss_bcs, where the first lock-window cell missed its rows. The code step misses at the
two hot crossings with best-case passives, by 0.09 mV at ff_hot and 0.25 mV at ss_bcs, on the step from code 4 to
3; the step from 3 to 4 gives 0.79 and 0.66 mV there. Its cause was not examined. The offset at ss_cold and ss_bcs
is 11.86 and 10.75 ps against the stretch row's 10 ps, as at tt and ss (12.1 and 11.0 ps in the pump runs of
Alrix design notes, section 7.12).

Those figures are from the cells before the wire-load estimates. With the estimates the code step also missed at
tt, ss and ff, and its cause was found: a code bit changed the units during the detector's lock pulses, while their
steering switches sent them to out. Each code bit now reaches its units' enables through 30 kΩ and 0.11 pF, so the
units change over 3.4 to 5.5 ns after the reference edge, once every unit is steered to the dummy node (Alrix
design notes, section 7.15). On that cell the step after a code change is 0.670 mV at ss_bcs and 0.108 mV at
ff_hot against the row's 1 mV (cp_enable bench, schematic, runs cp-cpen-ss_bcs and cp-cpen-ff_hot, before the
reference buffer's detector branch of section 8.9 of the design notes). ff_hot run again on the final cells gave
0.109 mV, with 0.0031 mV at pump enable, in 521 CPU s (run int-cpen-ff_hot). ss_cold and ff_wcs, where the step
was met before, were not run again, nor the pump bench at any crossing. The detector's drivers were later skewed so that each
steering pair makes before it breaks, and the lock window now reads taps of its own (Alrix design notes, section
7.17). No crossing was run on that cell, neither the pfd, lock_window, pump nor cp_enable bench.

2.9 Loop filter
---------------

The loop_filter bench presets the filter from the opposite rails and then moves the preset tap every 0.3 µs through
5/12, 7/12 and 6/12 of vdd, with the oscillator's control input as the load. The row preset_settle holds the worst
node within 10 mV of vdd/2 1 µs after the preset, and preset_tap_settle within 2 mV of its tap 0.3 µs after each
change. The table gives the figures (runs crossings-loop_filter-CROSSING).

======================================  =======  =======  =======  =======
Figure                                  ss_cold  ff_hot   ss_bcs   ff_wcs
======================================  =======  =======  =======  =======
Preset error 1 µs after the rails (mV)  0.54     0.57     0.37     0.10
Tap error 0.3 µs after a change (mV)    7.34     0.65     0.72     0.35
CPU (s)                                 1.5      2.6      1.8      1.7
Verdict                                 missed   met      met      met
======================================  =======  =======  =======  =======

At ss_cold the mid-rail switches are nearly off, and the change from the low to the high tap leaves 7.34 mV after
0.3 µs. The logic waits 48 reference cycles (0.48 µs) after each change before it counts. The same deck with every
tap step lengthened to 0.48 µs, run directly with ngspice at ss_cold (build/crossings-work/diag-lf, 0.9 CPU s), is
within 1.11 mV at the end of every step. The filter therefore meets the logic's need, but the row as written misses,
and the case is listed as open until the row is taken at the logic's wait or the tap switches are made faster
(section 4).

3. Duty cycle at ss and −40 °C
==============================

At 1.14 V and −40 °C the slow transistors leave the buffer's self-biased inverters close to threshold, and the
first stage had a gain of only 1.7 at 1.6 GHz. The divider's tails follow ib_cml, which is proportional to absolute
temperature, so the divider's swing there was only 0.28 V. Each DC-coupled stage behind the first amplified its own
trip-point mismatch by its full DC gain, many times its gain at 1.6 GHz, and a few millivolts of mismatch moved the
duty cycle by tens of percent.

Three changes mend it. Stage 2 of each half is AC-coupled through 60 fF and biased at its own trip point through
26 kΩ, as stage 1 is, and the input capacitors are 60 fF with a 26 kΩ bias. The divider's tails carry 0.6 mA
instead of 0.5 mA, which raises its swing by a fifth. A weak cross-coupled pair on the stage-2 outputs makes the
two halves slice on their difference. Without that pair the larger signal reproduced the even harmonic of the
single-ended CML waveform, and the duty cycle at ss_cold settled at 51.2 %. Coupling stage 3 as well was tried
with the first divider current and dropped, because it cost more gain than it removed offset and the output
missed edges.

The table gives the duty cycle before and after the mend at every corner, nominal and at mean ±3σ of 30 samples.
Before the mend, ff comes from the earlier CI run of the same cells quoted in section 3 (Results) of the Alrix
overview, and every other corner from crossings-duty-CORNER. After it every figure comes from
crossings-duty-CORNER-final.

=======  ===============  ===========  ==============  ===========
Corner   Before, nominal  Before, ±3σ  After, nominal  After, ±3σ
=======  ===============  ===========  ==============  ===========
tt       49.37            47.81–50.99  49.86           49.07–50.85
ss       50.00            48.19–51.88  50.01           49.11–51.14
ff       49.49            48.27–50.77  50.05           49.40–50.86
ss_cold  54.04            no figure    50.03           48.21–51.89
ff_hot   49.75            48.33–51.26  50.05           49.20–51.15
ss_bcs   49.64            47.63–51.71  49.83           48.91–50.98
ff_wcs   49.58            48.41–50.63  50.12           49.45–50.93
=======  ===============  ===========  ==============  ===========

The case is kept as the row duty_cold of signoff/alrix.toml, which runs the duty bench at ss and −40 °C with 30
samples in CI. The duty deck now costs about 8 CPU s a run against 6.4 s before, and the row adds about 250 CPU s
to CI.

4. Open cases
=============

The table gives the open cases of every block. Each is listed in signoff/pending with its figure.

===========  ==========================================================
Block        Open case
===========  ==========================================================
ic_bias      none
tail_dac     none (ss_cold met, section 2.2)
vco          none
amp_det      none
div2, c2c    none (duty at ss_cold mended, section 3)
tspc_div16   none
pfd          none
lock_window  none (ss_bcs mended, section 2.7)
cp           none (code step mended, section 2.8)
loop_filter  tap error at ss_cold 7.34 mV after 0.3 µs, against 2 mV
===========  ==========================================================

The tap error at ss_cold stays open until the taps settle within the row's 0.3 µs at ss_cold. The logic waits
48 reference cycles (0.48 µs) after each change of tap, and by then the error is 1.11 mV, so the gain counts are not
disturbed at this crossing.

The code step at ff_hot and ss_bcs, open before the wire loads, is met on the cell with delayed code lines. The
static offset missed its stretch row at ss_cold and ss_bcs before the wire loads, as it did at tt and ss then;
with them it is met at tt and missed at ss and ff (Alrix design notes, section 8.9). A stretch row gates nothing and
is not an open case.
