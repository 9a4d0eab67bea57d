==================
Alrix design notes
==================

Each design failure met while building Alrix is kept here with its cause and fix. Figures are from schematic
simulations at the corner named.

1. Loop filter
==============

1.1 Preset too slow at ss
-------------------------

The first preset divider (2 × 1.5 kΩ) and 2 µm switches left nz 140 mV short of vdd/2 after 1 µs at ss. At 1.14 V
and 125 °C both halves of a transmission gate at vdd/2 sit close to threshold. The divider was cut to 2 × 500 Ω,
gated so that it draws current only during the preset, and the C1 switch was widened to 20 µm and 40 µm. The error
after 1 µs is now 3.1 mV at ss and 3.0 mV at ff (bench loop_filter).

1.2 Resized for the gain at lock
--------------------------------

With the varactor gain brought back to about 150 MHz/V at the lock voltage (note 4.6) and the 5 pF control-input
capacitor of note 4.7 in the third pole, the first filter gave too little phase margin. R1 is now 9.39 kΩ, C1
199.8 pF, C2 3.0 pF and R3 3.0 kΩ. The model at the lock voltage, with pump code 3, gives 0.88 to 1.24 MHz and at
most 1.2 dB of peaking at tt, ss and ff, with the gain and pump current that the settling bench measures. The preset
error after 1 µs is 2.5 mV at tt, 1.9 mV at ss and 3.0 mV at ff (bench loop_filter).

1.3 Preset taps for the gain counts
-----------------------------------

The loop-gain setting counts the chosen band with the filter preset at 5/12 and 7/12 of vdd, so the preset became a
gated string of twelve rppd units with three taps. The first string's end switches were unequal (62 Ω against 57 Ω
in 1 kΩ), which left the middle tap 2.5 mV low at tt. The end switches are now about 2 Ω and the two inner units are
0.01 µm longer to take them up, so every tap is within 0.36 mV. At ss a PMOS is nearly off at 5/12 vdd and an NMOS
at 7/12 vdd, so the low and middle taps switch through NMOS alone and the high tap through both. The first sizing put
500 µm of PMOS on nz and leaked 52 nA into C1 at ss and 125 °C. Only the high tap keeps a PMOS now (120 µm, 12 nA).
With the preset off the idle string floated near vdd and the tap PMOS leaked 166 nA at ff, 125 °C and 1.14 V, so two
100 kΩ keepers now hold it near vdd/2 (17 nA, 6 µA of supply). At ss and −40 °C the mid-rail switches are nearly
off and a tap change needs 0.41 µs to come within 2 mV, so the logic waits 48 reference cycles after each change
(bench loop_filter, row preset_tap_settle at tt, ss and ff).

1.4 Bench started vctrl from the wrong rail
-------------------------------------------

The preset bench meant to start vctrl at vdd, but under uic the inner node of the cap_cmim behind its 55 mΩ starts at
0 V, so vctrl started near 0.13 V. The inner node is now preset with the pin. The figure did not move.

2. Bias
=======

2.1 Start-up kick set the operating point
-----------------------------------------

The 1 µA sense of the first start-up circuit was no stronger than its pull-down at ff, so the kick stayed half on and
carried 1.4 µA of a 5 µA branch. The sense is now a tenth of a mirror branch against a long pull-down, a NOR gate
squares the decision, and the kick device is small. The kick passes at most 12 nA once the reference is up.

2.2 Tail reference too sensitive to process
-------------------------------------------

With every device at 0.13 µm and an inversion coefficient near 2, the first tail reference tracked temperature but
fell to 0.53 of its typical value at ss and 25 °C, where the specific current falls to 0.80. A long-channel
density-step pair now fixes the middle node of a self-cascode at high inversion coefficient. The core's inversion
coefficient then stays within 0.82 to 1.23 of nominal over tt, ss and ff, and it is 0.80 at ss, −40 °C and 1.14 V
(ic_bias bench, crossings-ic_bias-ss_cold-2).

2.3 Self-cascode headroom when hot
----------------------------------

The self-cascode holds its gate node at 1.04 V at tt and up to 1.14 V when hot, so its mirror device leaves saturation
above about 100 °C. This is not fixed. It trims the hot tail current but makes ib_tail rise 8 % from 1.14 to 1.26 V
at ss and 125 °C.

2.4 Tail DAC range
------------------

The first tail DAC (5 mA ± 30 %) could not absorb the reference's own spread of 0.68 to 1.38 over the corners. It
was re-centred on the loaded tank's need with a 0.26 mA step and a 0.3 mA offset, which puts the calibrated code at
16 or 17 at tt, ss and ff. An early reading at the ss and −40 °C crossing put the reference at 0.40 of typical, with
code 31 giving only 3.84 mA. The vco bench run at that crossing on these cells calibrates to code 23, 8 codes from the
top, so the crossing is met (Alrix block benches at the range crossings, section 2.2).

2.5 Tail bias noise pushed the oscillator
-----------------------------------------

The first phase-noise estimate at ss was −88.5 dBc/Hz at 1 MHz. The oscillator moves 13.9 MHz for each mA of tail
current, and the tail copied the reference's noise unfiltered. Flicker of the minimum-length self-cascode M8 and M9
dominated, because the weak-inversion M7 turns their noise into current with a gain near 1/(n·Ut). An RC at the DAC
gate that settles within the sequencer's 1 µs gives only about 5 dB at 1 MHz, and a slow one there would dip with
every code change of the amplitude search. M5's gate was put behind a 27 kHz pole, shorted for 0.5 to
0.8 µs after en, and M5 and the DAC's diode run at 500 µA so that their own noise stays small. The estimate became
−111.2 dBc/Hz (bench pn at ss, section 2.7 gives the present figures).

2.6 Filter capacitor on the reference node
------------------------------------------

The first filter hung its capacitor on tail_mirror. The self-biased reference could not charge 20 pF, and at ss the
tail was still 27 % low 1 µs after en. A five-unit copy of the reference with its own diode now feeds the filter.

2.7 Close-in noise set the jitter
---------------------------------

With the 27 kHz filter the budget at tt gave 1.89 ps against 1.5 ps, 1.86 ps of it from the oscillator and 1.53 ps
of that below 100 kHz, where the loop's R1·C1 zero at 85 kHz leaves only first-order suppression. The pole cut the
flicker of M8 and M9 by only about 11 dB at 100 kHz. The filter is now 1 MΩ of rppd and 40 pF of cap_cmim to vdd
(a 4 kHz pole), and the bypass switch M27 is 16 µm wide so that the capacitor reaches the copy's level before the
bypass opens, at ss and −40 °C too. One µs after en the tail is within 0.3 % of its operating point at tt, 1.5 % at
ss and 2.5 % at ff, 125 °C and 1.14 V (ic_bias bench). The budget now gives 0.67, 0.66 and 0.79 ps at tt, ss and ff
(budget runs closein-budget-tt, -ss and -ff), and the pn bench −110.9, −111.8 and −109.5 dBc/Hz at 1 MHz. The
capacitor adds about 0.027 mm².

3. Divider
==========

3.1 First divide-by-2 never toggled
-----------------------------------

The first cut used 4 µm pairs, 1 mA a latch and a 0.7 V clock common mode, and its tail node sat at 0.04 V. The
low-voltage NMOS at 0.13 µm needs about 0.9 V of gate-source voltage for 0.5 mA in 4 µm, because of body effect and
the reverse short-channel effect. The clock common mode was raised to 5/6 of vdd and the pairs widened.

3.2 Latches collapsed to balance
--------------------------------

With a 0.5 V clock the outputs settled to a balanced state, and the divider did not self-oscillate. The
cross-coupled pair's gain at balance was about 0.87. The current was halved to 0.5 mA a latch with the same 16 µm
pairs and the load raised to 0.89 kΩ, which lifts the gain above 1. The divider now self-oscillates at 2.3 GHz.

3.3 Input load
--------------

8 µm clock pairs loaded the tank with 22 fF a side. 4 µm pairs bring it to 15.9 fF, and the tail headroom they cost
was recovered with the higher clock common mode.

4. Oscillator
=============

4.1 Varactor Q near 2
---------------------

One wide rfmode=1 varactor had a Q of 2.4, because the RF model adds a fixed gate resistance of about 40 Ω to every
instance whatever its width. The varactor is split into 16 repeated 8 µm units a side, each with a Q near 30.

4.2 Time step too small at vctrl
--------------------------------

The non-quasi-static rfmode=1 model stopped the transient when vctrl was an ideal source with no capacitance, and with
a 0.1 V start-up kick at ff. A 50 fF wire estimate on vctrl inside the cell and a kick of at most 50 mV fixed it.

4.3 First tank far too fast
---------------------------

The devices and loads gave only about 0.9 pF of differential capacitance, and the first tank ran at 4.37 GHz. A fixed
662 fF cap_cmim was added to band_bank, so the switched part is about 0.7 pF of a 1.4 pF bank.

4.4 Hot corners need much more current
--------------------------------------

The coil's series resistance carries the kit's aluminium temperature coefficient, so the tail current for 0.8 V
differential peak runs from 3.6 mA cold to 6.6 mA hot at 1.14 V. The specific current tracks this in the right
direction, by a ratio of 1.7 against the 1.75 needed.

4.5 Not fixed
-------------

The MSB switch's on-resistance gives an on-bit Q near 20, so code 31 swings about 0.86 of code 0 at the same current.
Switched-off bank plates self-bias, so the amplitude drifts about 0.5 % between 6 and 15 ns. Frequency moves about
−0.15 MHz per mV of swing, so the amplitude is trimmed before the band is chosen.

4.6 Gain spread over the control window
---------------------------------------

With the varactor gates on the tank, the gain at tt ran from 76 to 193 MHz/V across the window, and the band chosen
at vdd/2 left about 100 MHz/V at the lock voltage (note 9.10). The gates are now AC-coupled through cap_cmim in two
groups, 11 units a side biased at 5/6 vdd and 5 units at vdd/2 from an rppd divider, so the two C-V steps sit 0.4 V
apart across mid-window. Oscillator runs with the real filter gave 141 to 162 MHz/V over vdd/2 ± 0.15 V at
tt, ss and ff, and the settling bench in CI measures 151.5 to 153.4 MHz/V at the lock voltage.

4.7 Control-node ripple ran the chain fast
------------------------------------------

The varactors put part of the tank's common-mode swing at twice the oscillation frequency onto vctrl, and with only
R3 behind it the ripple was rectified. The whole chain ran 17 to 18 MHz faster than the oscillator with an ideal
control source. A 5 pF cap_cmim (CCTL) from vctrl to vss now shunts it, and the two agree within 1.4 to 1.7 MHz. The
capacitor is part of the filter's third pole (note 1.2).

5. Amplitude detector
=====================

5.1 Trip spread of ±12 %
------------------------

The first cut tripped at 836, 736 and 932 mV at tt, ss and ff. The supply ratio, an over-corrected replica bleed and
a capacitive divider that followed the cap_cmim corner all moved the trip the same way. The bleed ratio was cut to
three, the divider capacitors enlarged and the bias resistors shortened. The trip is now within −7.5 % and +7 % at
tt, ss, ff and both crossings (bench amp_det).

5.2 Divider ratio followed the capacitor corner
-----------------------------------------------

About 4.6 fF of stray capacitance on the sensing node does not scale with cap_cmim, mostly the rppd's own capacitance
to substrate and the follower gate. Larger divider capacitors and a shorter bias resistor halved the effect, and the
tank load stays near 10 fF a side.

5.3 Slow comparator
-------------------

A falling swing took 2.5 reference cycles to show at ss. The first stage drove a 30 fF gate with 10 µA of tail
current. The tail was raised to 20 µA and the second-stage PMOS shrunk to 2 µm, and every corner now answers within
two cycles.

5.4 Read time set the tail code
-------------------------------

Near the trip the comparator's output takes 20 ns or more to cross, and at tt code 14 crossed only 1.0 ns before
the trial's third clock at 21.2 ns. A trial read at an earlier clock therefore finds a different tail code. The
calibration's trials now end at 22 ns, just after that clock, and find codes 13, 15 and 14 at tt, ss and ff,
the codes of the full-length trials. alrix_ctrl reads the comparator at its own count of clocks after a code
change, which near the trip at ss can keep a code one below the bench's. This is not mended. tail_margin reads the
bench's search, and the logic bench closes its loop around a behavioural plant.

6. Clock path
=============

6.1 Weak output driver
----------------------

The first c2c driver (4 µm and 6 µm) gave 130 ps edges and 43.6 % duty at 3.2 GHz. A 4/6 µm pre-driver and an 8/13 µm
driver give 65 ps edges at tt.

6.2 Four-stage buffer lost its edges at ss and −40 °C
-----------------------------------------------------

With 0.3 V input, stage 2 at a fan-out of two had a gain near 1.3 and the cross-coupled pair latched. The buffer now
has five stages at a fan-out of 1 to 1.7, with the cross pair at stage 3.

6.3 Duty-correcting loop oscillated
-----------------------------------

A low-pass of the output through rppd and cap_cmim back into the self-biased input enclosed five gain stages, and at
ss and −40 °C with a small input it ran as a relaxation oscillator with a 2 ns period. It was dropped. The duty cycle
under mismatch at the ss and −40 °C crossing (45.6 to 54.5 % at mean ±3σ) stayed open until the mend of section 6.5.

6.4 TSPC operating point at −40 °C
----------------------------------

The dynamic nodes of the TSPC stages float at DC, and the operating point failed at ss and ff at −40 °C. Every bench
that holds the divider sets rshunt to 1 GΩ.

6.5 Duty cycle at the slow and cold crossing
--------------------------------------------

At ss, −40 °C and 1.14 V the duty cycle was 54.04 % at nominal, and its 30 mismatch samples spread from 12.1 to
77.6 %, one of them no longer toggling. The buffer's first stage had a gain of only 1.7 at 1.6 GHz and the divider's
swing was 0.28 V, so each DC-coupled stage behind it amplified its own trip-point mismatch by its full DC gain.
Stage 2 is now AC-coupled through 60 fF and biased at its own trip point through 26 kΩ, the divider's tails carry
0.6 mA instead of 0.5 mA, and a weak cross-coupled pair on the stage-2 outputs makes the two halves slice on their
difference. The crossing gives 50.03 % and 48.21 to 51.89 % (duty bench, crossings-duty-ss_cold-final), and it is
kept as the row duty_cold.

6.6 Wire loads scaled from the drawn divider
--------------------------------------------

The wire-load estimates of c2c and tspc_div16 are scaled from the drawn divider's extracted netlist. Each net's
total is its capacitance to vss plus every coupling capacitor on it, and its metal length is taken from Magic's node
areas and perimeters on Metal1 to Metal4. The reference nets are given in the table below.

=============  ==========  ==========  ========================================
Net of div2    Total (fF)  Metal (µm)  Taken for
=============  ==========  ==========  ========================================
mn             31.3        141         a stage output to the next stage's gates
ckp            11.8        67          a clock or coupled net to a few gates
master_hold    12.5        53          a node inside a cell
outp           29.0        116         an output that leaves the cell
=============  ==========  ==========  ========================================

Each estimate is the reference's total scaled by the ratio of the route that the net would have in a layout of the
divider's style to the reference's metal length. The TSPC stage outputs now carry 4 to 6.5 fF (1 fF before), the
stage nodes 1.9 to 2.9 fF (0.5 fF or none), the input 6 fF (3 fF), and the output and taps 7 and 14 fF for their
runs to the detector and the logic, which had none. The c2c nets carry 3.5 to 8.8 fF (1 to 5 fF before). The reason
of each value is written beside its capacitor.

6.7 Buffer gain at ss and −40 °C under the scaled loads
--------------------------------------------------------

With the scaled wire loads alone, the duty deck at ss and −40 °C gave 46.98 % at nominal and 31.8 to 60.5 % at mean
±3σ of 30 samples, against 49.62 % and 48.07 to 51.33 % before (runs tspc-duty-cold-after and
tspc-duty-cold-before). The two AC-coupled input stages had lost gain at 1.6 GHz: the swing of the stage-2 output
fell from 0.87 V to 0.58 V peak to peak, and the output edges were still moving inside the deck's window. Widening
stage 2 alone loaded its own coupling capacitor and gained little. Stage 1 is now 4.5/6.75 µm and stage 2 3.8/5.7 µm
(both 3/4.5 µm before). The table gives the duty rows on the mended buffer (runs tspc-duty30-after-tt, -ss and -ff,
30 samples each).

=======================  =========  ================  ========
Corner                   Nominal    Mean ±3σ          Limit
=======================  =========  ================  ========
tt                       50.08 %    49.25 – 51.14 %   47 – 53
ss                       50.43 %    49.49 – 51.63 %   47 – 53
ff                       50.13 %    49.41 – 51.01 %   47 – 53
ss, −40 °C (duty_cold)   49.50 %    47.71 – 51.45 %   47 – 53
=======================  =========  ================  ========

The wider first stage loads the tank and the divider more. Its small-signal input capacitance at 1.6 GHz and tt is
23.7 fF against 16.8 fF before (one-off AC runs, tspc-cin). Side by side at tt, the oscillator bench's top of
coverage fell from 3.5956 to 3.5850 GHz, the calibrated tail code rose from 13 to 14 and the supply current from
9.45 to 10.21 mA (runs tspc-vco-before2-tt and tspc-vco-after2-tt). The phase noise at ss is −111.9 dBc/Hz (run
tspc-pn-after-ss) and divide_range at ss 4.475 GHz against 4.6 GHz before (runs tspc-div2range-after-ss and
-before-ss). The c2c bench at tt gives 1.21 mW at 1.6 GHz and 2.24 mW at 3.2 GHz, against 1.02 and 1.92 mW, with 67
ps edges against 65.

6.8 Range of the feedback divider
---------------------------------

tspc_div16 must divide the top of the oscillator's coverage after the ÷2, with 5 % margin. The tspc_range bench
drives c2c from div2's swing at 3.72 GHz (398, 327 and 400 mV differential peak at tt, ss and ff) and edges (10 to
90 % in 0.32 of a period), each side behind the kit resistor of div2's load. The divider's output clocks a detector
flip-flop and its taps drive logic gates. The bench steps up from 1.6 GHz in 320 MHz steps to the first failure and
bisects to 10 MHz. Every run checks four output periods, 16 periods of tap400 and 32 of tap800, each within a
quarter of an input period of 16, 4 and 2 input periods. The results on the mended cells are given below (runs
tspc-range-last-tt, -ss and -ff).

======  ===============  ===========  ====================  =========
Corner  Highest (GHz)    Row (GHz)    Power at 1.6 GHz      Bench CPU
======  ===============  ===========  ====================  =========
tt      3.52             1.887        0.130 mW              105 s
ss      2.50             1.842        0.114 mW              70 s
ff      at least 4.8     1.913        0.147 mW              101 s
======  ===============  ===========  ====================  =========

Before the loads were scaled the same bench gave at least 3.84, 2.87 and at least 3.84 GHz (runs tspc-range-base-tt,
-ss and -ff, ceiling 4.0 GHz), and the divider drew 0.081 mW at tt. The search ceiling of 4.8 GHz was reached at ff.
At the crossings the divider reaches 1.99 GHz at ss, 1.14 V and −40 °C, which is the slowest case, and 2.50, 4.12
and at least 4.8 GHz at ss_bcs, ff_hot and ff_wcs. The first reads began 4 ns into each run, where c2c's coupling
bias still moved its edges by 3 % of a period at ss, and a tap read 1.73 input periods at 2.24 GHz. The reads now
begin at 10 ns.

6.9 Whole chain after the scaled loads
--------------------------------------

The ten-cycle bench ran at tt before and after the feedback chain's wire loads, the c2c mend and the divider's dummy
end fingers (notes 6.6, 6.7 and 13.9), on 25 December 2026, the first run on 5c1435b's cells and the second on
2df98ec's, one after the other on a host with at most two other runs (runs cycles-before-tt and cycles-after-tt,
schematic cells with the extracted divider). The table gives both.

==========================  ==========  ==========
Figure                      Before      After
==========================  ==========  ==========
count_error                 0           0
correct_sign                1           1
lag move (ps)               -22.31      -23.04
lead move (ps)              22.26       22.82
model's lag move (ps)       -24.28      -24.24
model's lead move (ps)      24.23       24.19
cycle_move (%)              8.14        5.66
start error (MHz)           -0.70       -1.23
band code                   15          14
tail code                   13          14
lock voltage (V)            0.621       0.554
bench CPU (s)               1737.4      1560.2
==========================  ==========  ==========

With the wider c2c input and the heavier loads the whole chain now locks in band 14 in place of 15 at tt, 67 mV
lower. On the same cells the vco bench at ss gave 2.789 to 3.507 GHz, 41.98 MHz of overlap and
15 codes of tail margin (run main-vco-ss), against 2.793 to 3.514 GHz in the CI run of 234adaa, and the duty deck at
ss and −40 °C gave 49.60 % at nominal and 47.35 to 51.67 % at mean ±3σ of 30 samples (run main-duty-cold), 0.35 %
inside duty_cold. The estimates of the other cells are not yet scaled.

7. Charge pump
==============

7.1 No pump current
-------------------

The bias diode sat on an internal net that was not connected to the ib_cp port. It was moved onto ib_cp.

7.2 Replica switch drop did not match
-------------------------------------

Every unit shared one switch sized for eight units, while the replica had an eighth of it, so their drains differed by
about 0.1 V (3 % of current). Each code group now has its own switch slice, so every unit sees the replica's drop.

7.3 Matching loop oscillated at 100 MHz
---------------------------------------

A high-gain amplifier drove the PMOS gate while the replica node added a gain near 18 with a pole close by. A 1.6 µA
low-gm amplifier with 9.6 pF on the PMOS gate now sets the dominant pole.

7.4 Bias kick from one-sided pulses
-----------------------------------

One-sided pulses moved the unit bias by about 2 mV (2.6 % of current) through the buffer tail's gate-drain
capacitance. A 20 kΩ and 2 pF filter now feeds the unit gates, and the amplifier tails stay on the unfiltered node.

7.5 Matching loop offset at the top of the window
-------------------------------------------------

The NMOS input pair's drains sat near the PMOS gate at 0.57 V, so the pair fell into triode and the loop offset was
−12 to −20 mV at vdd − 0.30 V (−1.5 % mismatch). A folded-cascode stage puts the pair's drains near 0.85 V, and the
offset is now 1 to 2.5 mV at every corner.

7.6 Dummy buffer offset
-----------------------

A single-stage rail-to-rail buffer had too little gain, and its ±5 to ±14 mV offset shared about 1 fC a cycle with
out (−50 ps at code 0). A folded stage with an output stage brings the offset under 0.6 mV at tt and 3.7 mV at ss.

7.7 Leakage of disabled units
-----------------------------

A disabled 4 µm unit leaked about 95 nA at ff and 125 °C, which gave −2.3 % mismatch at code 0. Per-group source
switches, matched under the replica and the bias diode, bring it to 0.66 %.

7.8 Slow matching loop after the bias turns on
----------------------------------------------

In the closed-loop settling run the logic turns the bias on 290 ns before it enables the pump. The matching loop's
9.6 pF gate node then needs about 1 µs to settle, and until it does the pump sinks about 90 fC a cycle even while its
up pulses are three times wider than its dn pulses, so the loop pulls the wrong way. Found in the settle run at tt and
reproduced on the pump alone with the bias enabled late.

7.9 Pump start after power-up
-----------------------------

From a power-up start vp, the gate node of the PMOS sources, sits near vdd and must fall 0.6 to 0.7 V onto about
10.6 pF, while the matching amplifier sinks only 1.2 to 3 µA at the low end of the lock range, where its NMOS
input pair loses headroom. The charge came within 2 % after 2.85 µs at tt and 5.24 µs at ss (bench cp_start),
against a bias age of 3 µs. Wider input pairs and four times the tail current did not help. A pass gate from vp to
pbias (NMOS 1 µm and PMOS 2 µm) now holds vp at the diode for the first quarter of the bias-age count, 0.75 µs at the
reset value, from a new logic output, prebias. The bench drives prebias as the logic does and gave 1.88 µs at ss.

7.10 Pump enable step
---------------------

At enable the unit gates were switched from the rails onto the bias nodes, and about 0.6 pF of gate charge lifted
vp by 36 mV and pulled nb down by 30 mV. The slow matching loop then took about 0.5 µs to recover, and vctrl moved
5.5 mV at tt and 12.1 mV at ss against a pump enabled throughout (bench cp_enable). Series source switches only
halved it. The units of the code now stay biased while the pump is held, and the PFD is held in reset by cp_en
instead (its reset gate is an a21oi), so the switches rest on the dummy node and enable moves no bias node. With an
enable on the rising reference edge the detector could leave reset between a ref edge and its fb edge and read a
whole-period error, and the step read 4.2 mV at tt. cp_en now changes on the falling edge (note 10.3). The bench
then gave 0.54 mV at tt and 0.85 mV at ss, but 2.83 mV at ff. A run of the ff deck at the low level with its
waveforms written showed that the twin's own vctrl, which had fallen 0.016 mV a cycle, fell about 0.3 mV a cycle
from the moment the pump under test was enabled. Both detectors hung on the same ref and fb buffers, so leaving
reset moved the edges that the twin saw too. The twin now has buffers of its own, and the bench gives 1.17 mV at
tt, 0.36 mV at ss and 1.42 mV at ff. A skew of 1 ps at the detector moves vctrl by about 0.5 mV over the bench's
107 cycles. A likely cause of what remains is the detector's own input load, which changes when it leaves reset,
but that was not examined. The row stayed open at tt and ff until note 7.11 found the step to be integration error.

7.11 Enable step was integration error
--------------------------------------

The enable step of note 7.10 was read at the simulator's default reltol and chgtol. There the integration error on
the filter's 0.6 V reached 0.5 mV, and the twin's own vctrl jumped when the other pump was enabled, although no
device joins the two. At the pump bench's reltol=1e-4 and chgtol=1e-16, with 20 cycles a window to hold the cost at
about 19 CPU minutes at tt, the step read 0.0023 mV at tt, 0.0092 mV at ss and 0.0019 mV at ff (cp_enable bench,
schematic, at each corner). The bench now runs at those tolerances.

7.12 Code switched the unit's gates
-----------------------------------

A pump code change moved a unit's gates between a rail and vp or nb, and the 30 to 36 mV kick on those nodes took
0.5 µs to recover (the third review's medium finding on code steps). Every unit now stays biased, and its code
switch steers its current either to the main steering switches or into the dummy node, with main and dummy steering
switches of equal size (1.5 µm by 1 µm) and each unit's gates behind 20 kΩ, so that no bias node sees a gate swing.
The replica copies the code switches, and the dummy buffer's input pairs grew from 0.5 µm by 4 µm to 8 µm by 2 µm to
hold the dummy node on vctrl with the extra current. Steps 3 to 4 and 4 to 3 in lock then moved vctrl by 0.82 mV at
tt, 0.97 mV at ss and 0.87 mV at ff (cp_enable bench, schematic).

7.13 Window past the search bracket
-----------------------------------

The pump bench's search for the lock window in each mismatch sample first used a bracket that ended short of the
widest windows, and one tt sample read above 78 ps on one side, at the bracket's end, so its margin was the
bracket's and not the window's. The bracket now runs from 16 to 144 ps on both sides, bisected six times to 2 ps,
with the aligned cycles counted as clear trials so that a window below the bracket still reads low.

7.14 Code step at the hot crossings
-----------------------------------

On the steered units of note 7.12 the step from pump code 4 to 3 in lock moved vctrl 1.09 mV at ff_hot and 1.25 mV
at ss_bcs against the code_step row's 1 mV, while the step from 3 to 4 gave 0.79 and 0.66 mV (cp_enable bench,
schematic, runs crossings-cp_enable-ff_hot-3 and -ss_bcs-3). Both crossings are at 125 °C with best-case passives.
The cause was not examined then. Note 7.15 gives it and its mend.

7.15 Code lines delayed past the pulses
---------------------------------------

With the wire estimates a pump code step in lock moved vctrl 1.09 mV at tt, 1.07 mV at ss and 1.17 mV at ff
(cp_enable bench, schematic, run cp-base-ss and hand runs of the cp-cpen-tt and cp-cpen-ff decks with the earlier
cell). A code bit changed the units during the detector's lock pulses, while their steering switches sent them to
out. The nand and inverter that drive each unit's enables move enb first, so the sink's dump switch opened before
its code switch closed and the source's code switch opened before its dump switch closed. The sink node fell towards
ground and the source current was lost for that gap, and both took charge from out (8.4 fC at the step from 3 to 4
and 13.3 fC from 4 to 3 at ss). The new loads on cn3, cp3, en3 and enb3 raised the second by half. Making the
transfer make before break on both halves made it worse, because the two halves of a unit then changed over at
different times inside the pulse. Each code bit now reaches its enables through 30 kΩ and 0.11 pF (RPL0 to RPL2,
CPL0 to CPL2), so the switches move 4.4 to 5.5 ns after the reference edge at ss (3.4 to 4.3 ns at ss_bcs), once
every unit is steered to the dummy node. The code step is then 0.120 mV at tt, 0.527 mV at ss, 0.119 mV at ff, 0.670
mV at ss_bcs and 0.108 mV at ff_hot (runs cp-cpen-tt, -ss, -ff, -ss_bcs and -ff_hot). What remains at ss and ss_bcs
is the quarter more static offset that code 4 carries, which the twin at code 3 does not, and not the code change,
which moves vctrl by less than 0.07 mV.

7.16 Steering gap at ss
-----------------------

With the wire loads and the detector's real edges (note 8.9), window_margin missed at ss under mismatch: −23.95 ps
in sample 8, whose offset at the 0.30 V level is 85.1 ps against a 61.1 ps window, with 15.9 to 67.6 ps in the
other nine samples and 27.0 ps nominal (pump bench, schematic, run int-pump-ss10). The pump's currents agree within
0.12 % at every level in its DC run, so the offset comes from the edges. With ref and fb aligned at the detector,
the net charge a cycle is 3.85, 2.36 and 0.74 fC at 0.30, 0.57 and 0.84 V at ss, against 0.45, −0.11 and 0.29 fC at
tt and −1.12, −0.37 and 0.96 fC at ff (runs int-pump-ss10, int-pump-tt and int-pump-ff).

Probe decks of the bench's level runs at ss show the cause. Each steering pair's gates swing from rail to rail
and cross near mid-supply, where both of its switches are off, because a switch's source sits at the control
voltage. For about 200 ps at each edge the unit's source node rises from 0.72 to 0.82 V and its sink node falls
from 0.25 to 0.16 V at 0.30 V. The sink devices' gates fall 24 mV through their drain capacitance and recover
through the 38 µm rppd over about 300 ps, and the net current into out stays 8 to 23 µA for the first 500 ps of
the overlap. With the gate resistors shorted (probe only) the charge at 0.30 V is 2.59 fC in place of 3.85. The
gap's charge comes back to out at the leading edge and to the dummy node at the trailing edge, and the two differ
by corner and level.

Trims of the detector's drivers did not hold over corners. The charge at 0.57 V moved to −1.73 fC at ss and −2.13
at tt with inv_4 on all four outputs, and to −1.77 and −1.97 fC with inv_4 on dn alone, which also put dn 9 to
13 ps ahead of up at the lock window. Taking the up side from the flip-flop's Q_N gave 3.42 and 1.37 fC. Without
the two reset inverters the overlap at ss fell only from 757 to 729 ps and the charge to 2.29 fC. A
make-before-break drive (each out-side switch on before its dummy-side twin turns off, through a nor2 and a nand2
with the flip-flop output and a copy delayed by a buf_1) gave −0.16 fC at 0.30 V at ff but −2.0 and −3.3 fC at tt
and ss, because the delay was 130 to 180 ps, and a pass gate in place of the buf_1 did worse. It also skews up
against dn at the lock window by that delay, so the window would need taps of its own. The spread over the samples, a standard deviation of 21.6 ps in the offset at ss, adds to
the nominal offset. Note 7.17 gives the mend.

7.17 Make before break
----------------------

Each steering pair now makes before it breaks. The four drivers of up, upb, dn and dnb are transistor pairs skewed
so that the out switch turns on before its dummy twin turns off and turns off after the twin is back on, and one
switch of each pair always carries the unit's current. upb's driver pulls down through 2.96 µm and up through
0.84 µm, dn's pulls up through 4.48 µm and down through 0.55 µm, and the dummy side is skewed the other way (up
2.96 and 1.1 µm, dnb 0.55 and 4.48 µm). The 1.1 µm of up's pull-up sets the balance between the two halves: up's
and dnb's pulses must differ by about 14 ps, and 0.84 µm left −1.19 fC a cycle at tt (probe decks). Each
flip-flop output now reaches the drivers through an inverter of its own (xiso_up, xiso_dn), so that q_up and q_dn
carry like loads. Without it the skewed drivers loaded the two outputs unequally through the pass gates and made
q_up's pulse 10 to 13 ps wider than q_dn's. The skew between up and dn is now 120 to 250 ps by design, so the lock
window reads buffered taps of q_up and q_dn (win_up, win_dn, new ports of pfd), and up and dn lost the 5 fF of its
route. The replica branch is four units wide, so its own mismatch is half that of one unit.

The table compares the pump bench with ten mismatch samples before and after (schematic). Before is run
int-pump-ss10 at ss and the CI run of 707ca68 at tt and ff. After is runs pfd2-pump-tt10, -ss10 and -ff10, each on
three cores. The two were not run side by side, so the CPU row compares runs on a differently loaded host; the
bench's code changed only in the detector's port names.

=============================================  ======================  ======================
Figure                                         Before (tt / ss / ff)   After (tt / ss / ff)
=============================================  ======================  ======================
Offset at 0.30 V, nominal (ps)                 4.80 / 40.02 / −12.77   2.40 / 3.52 / 3.27
Offset at 0.57 V, nominal (ps)                 −1.25 / 21.74 / −4.06   −1.64 / 1.14 / −1.25
Offset at 0.84 V, nominal (ps)                 2.85 / 6.74 / 9.93      9.40 / 14.01 / 8.76
Lock window, ref leading and lagging (ps)      55.0, 61.0 / 61.1,      57.1, 61.0 / 63.1,
                                               67.0 / 50.8, 53.0       67.0 / 50.8, 53.0
Window margin, nominal (ps)                    53.8 / 27.0 / 38.0      51.6 / 53.0 / 44.3
Window margin, least of ten samples (ps)       23.8 / −23.95 / 20.3    25.4 / 19.95 / 24.4
Reference spur, nominal (dBc)                  −103.0 / −94.8 / −99.9  −101.4 / −101.9 / −100.0
Bench CPU, nominal run (s)                     184 / 154 / 143         163 / 139 / 161
=============================================  ======================  ======================

The standard deviation of the offset over the ss samples fell only from 21.6 to 19.2 ps at 0.30 V, so the larger
replica was not the main source of the spread, but the least margin at ss rose from −23.95 to 19.95 ps. The
static offset, a stretch row, is met at tt and ff (9.40 and 8.76 ps) and missed at ss (14.01 ps), each worst at
0.84 V. The lock_window bench at ss gives 69.06 and 68.29 ps on the taps (run pfd2-lw-ss), within its 25 to 85 ps,
the model bench at ss a lock time of 17.91 µs against 19.07 µs before and the same bandwidth (run pfd2-model-ss),
and the budget bench 0.844, 0.864 and 0.976 ps of jitter at tt, ss and ff against 0.832, 0.830 and 0.972 ps
before (CI runs of 2ba5c45 and 707ca68, estimates from simulated sensitivities and device noise). The PFD and
pump share rose from 0.284, 0.443 and 0.201 ps to 0.318, 0.504 and 0.221 ps, because the budget counts the pump's
noise over the time that upb is low and dn high, 631, 890 and 455 ps against 519, 741 and 379 ps before, and that
time now includes the make-before-break overlaps, in which part of each unit's current goes to the dummy node. The
share is therefore a little high. The budget bench's edge paths through the detector still named the nodes of the
earlier drive, and in the CI run of 8a48a4a they found no fall of q_up in their window at tt and ss, so the
jitter row gave no figure there. They now follow the isolation inverters and the swapped driver inputs. The
crossings were not run again.

8. Phase detector and lock window
=================================

8.1 XOR discriminator failed
----------------------------

The first lock window took the XOR of up and dn and tested its width. A kit xor2_1 gave a difference pulse that
peaked at 0.41 V for a 140 ps difference at tt and never set the latch, because the gate shrinks narrow pulses by an
amount that moves with corner. Both PFD pulses end on the common reset, so the difference of their widths equals the
difference of their rising edges. Each rising edge, delayed by an rppd and cap_cmim RC, now samples the other pulse
in a kit flip-flop.

8.2 Window more sensitive to R than estimated
---------------------------------------------

Going from 8 µm to 20 µm of rppd moved the window from about 10 ps to 110 ps, because the delay node holds about
20 fF (the cap_cmim with its fringe, the inverter gate and the rppd itself), not 10 fF. The length was set by
bisection at each corner.

8.3 Window short at the hot crossing
------------------------------------

With 12 µm the window at ff, 125 °C and 1.14 V was 25 to 28 ps, because the threshold inverter's switching point on
the slow RC ramp moves with corner. 13 µm gives 30 to 77 ps over tt, ss, ff and both crossings. The passives
crossing later showed ss devices at 125 °C with bcs rppd and cap_cmim at only 17.6 and 18.6 ps
(crossings-lock_window-ss_bcs), which the redesign of notes 8.6 to 8.8 mends (Alrix block benches at the
range crossings, section 2.7).

8.4 Pass-gate skew
------------------

The complementary PFD outputs go through a pass gate that copies an inverter's delay. At 0.42/0.84 µm upb lagged up
by 10 ps on the rising edge, and at 0.64/1.28 µm it led by 8.6 ps on the falling edge. The NMOS sets the falling edge
and the PMOS the rising one, so 0.42/1.28 µm gives 0 to 2 ps at tt and at most 7.7 ps at ss and −40 °C.

8.5 Reset overlap
-----------------

The overlap of up and dn in lock is 0.44 ns at tt and 0.63 ns at ss. Without the two reset inverters it is only
433 ps and 612 ps, because the kit flip-flop's own reset-to-Q time sets it. The inverters are kept as margin on the
reset pulse.

8.6 Setup time moved the window
-------------------------------

The window was the RC delay less the sampling flip-flop's setup time. The setup time grows with slow devices while
the RC shrinks with bcs passives, so at ss, 1.14 V and 125 °C with bcs passives the window fell to 17.6 ps. Each
rising edge now passes a long and a short RC branch, and two cross-coupled NOR pairs decide whether one pulse's long
branch or the other pulse's short branch arrived first. The pair is symmetric, so no setup time enters, and the
driver delay common to both branches cancels.

8.7 Threshold lag on the slow ramp
----------------------------------

With unit threshold inverters the new window still ran from 38.6 ps at ff, 1.14 V and 125 °C to 73 ps at ss and
−40 °C. Near its switching point at 1.14 V both devices of a unit inverter are barely on, and its output lagged its
input by 47 to 92 ps, more than the RC's own delay. An x4 threshold inverter followed by a unit inverter cut the
spread from 1.9:1 to 1.70:1, and a short branch of 8 µm of rppd brought it to 1.54:1 (4 µm gave 1.60:1, 12.5 µm
1.72:1).

8.8 Clear pulse too short
-------------------------

The clear pulse was 78 ps at ff and 164 ps at ss, too short to reset a seen flip-flop that holds a 1. In the first
cell each cycle's sample overwrote the flip-flops, so this went unseen, but with the detector held in reset late
stayed low at ff, ff_hot and ff_wcs. The new flip-flops are set by the grant and depend on the clear, so the
pulse-width stage is a dlygate4sd3_1, which gives 260 ps at ff and 518 ps at ss. late now rises with the detector
held at every corner tried.

8.9 Reference edge at the detector
----------------------------------

The reference reached the PFD on the same net as the lock window, amp_det's clock and the logic clock, 75 fF of wire
behind ref_buf's buf_4, while fb comes from tspc_div16's inv_2 with 7 fF. At tt the PFD saw a 100 ps edge (20 to 80
%) on ref against 29 ps on fb, and the clock-to-Q delays of its two flip-flops differed by 31 ps (44.5 ps at ss and
20.8 ps at ff), which the locked loop keeps as static offset. ref_buf now has a second buf_4 on its first stage that
drives only the PFD and the lock window (ref_det, 9 fF for 60 µm), and the first buf_4 keeps the logic and amp_det
clocks with 23 fF. ref_det's edge is 29.4 ps at tt, and the two clock-to-Q delays agree within 2 ps at tt, ss and ff
(probe decks of the pump bench's cells). A buf_2 in the branch left 6.2 ps of skew at tt and a buf_1 21.9 ps.

The pump, settling, cp_enable and cp_start benches drove fb through a bare buf_2, whose edge no route loaded. They
now drive it through tspc_div16's output stage (inv_1 and inv_2 with 1.1 and 7 fF), and cp_enable and cp_start drive
ref through a like stage. The pump bench reads a static offset of 4.8 ps at tt, against 17.9 ps with the shared
reference net and the bare buf_2, and the lock window's two sides agree within 6 ps at every corner, where they were
up to 40 ps apart. At ss the offset rises to 40.0 ps at the low level, because the detector and pump have an offset
of their own there that the sharper fb had hidden (runs fb-pump-final-tt, -ss and -ff, without samples). The stage
that sets it was not found. The chain deck of the budget bench runs its reference at a fixed phase to fb, and with
ref_det 40 ps earlier its edge fell just after the detector's reset, so the edge search now ends at 24 ns instead of
23 ns.

9. Closed-loop benches
======================

9.1 Operating point failed with the filter floating
---------------------------------------------------

Before the logic's first clock edge the pump is off and the preset is open, so the filter nodes and the behavioural
phase node have no DC path. Gmin and source stepping both failed, and ngspice went on from a point that ignored the
initial conditions (vctrl started at 0.23 V instead of 0.65 V). Every loop deck now sets rshunt to 1 GΩ, which the
TSPC divider's dynamic nodes need at −40 °C as well.

9.2 Phase detector started a cycle off
--------------------------------------

A tri-state PFD keeps its state, so fb edges that arrive while no reference runs leave dn set, and the first
reference edge then pairs with the previous fb edge. The detector stays a full cycle off for as long as the two
clocks keep their order. The ten-cycle bench adds a short reference pulse half a period ahead of its first paired
edge to clear that state. The loop bench runs the reference from the start and moves the reference edges two cycles
before release, while the pump is still off, so the detector pairs each edge with its own.

9.3 Tuning fit and whole chain disagree
---------------------------------------

The tuning fit comes from the oscillator with an ideal control source. Behind R3 the varactors rectify part of the
swing, so the whole chain ran 19 MHz fast at the fitted voltage, and the phase error ran through zero within the ten
cycles. One open-loop run of the chain now trims the start voltage by the measured gain, and the correction's sign is
judged against the open-loop errors weighted by the cycles left after each.

9.4 Pump pulled the wrong way after a forced start
--------------------------------------------------

With the bias enabled 290 ns before the pump, the pump's matching loop had not settled (note 7.8), and the settling
run's vctrl fell while up pulses were three times wider than dn pulses. The pump alone needed 1.7 µs at tt and 2.7 µs
at ss after a cold bias to deliver the right charge. The settling and loop benches now leave the pump off for 3 µs
after the force bit. An attempt that held the PMOS gate on a diode during a timed window reached 1.3 % at tt after
200 ns but missed 2 % at ss and ff and broke the pump's DC operating point, so it was not kept. Those start times were
read in the settling deck with the bias enabled late. The cp_start bench, from power-up, later read 2.85 µs at tt and
5.24 µs at ss at the worst level, and the prebias switch of note 7.9 is the fix.

9.5 Drift of the floating filter moved the step
-----------------------------------------------

During the 3 µs wait the filter floats, and a millivolt of drift at 133 MHz/V moves the behavioural oscillator's
phase by about 100 ps, so the settling run at ss started from a 49 ps step instead of 250 ps. The behavioural
integrator now holds 100 MHz until release.

9.6 Varactor model stopped at ff
--------------------------------

With the start voltage trimmed to 0.43 V at ff, the non-quasi-static varactor model stopped the open-loop run at
40 ps with a time step too small on vctrl. The start-up kick of the tank in the loop decks was cut from 50 mV to
20 mV a side.

9.7 Settling run started from a short step
------------------------------------------

The behavioural oscillator's start phase was set for 250 ps at the detector, counting 60 ps for ref_buf. The
reference buffer with its 50 Ω source takes about 200 ps and the fb buffer adds its own delay, so the run at ss
started from 124 ps, under the 200 ps that the lock_step row asks. A 60 ns probe run, and now the last trim probe of note 9.14,
measures the step at the detector and moves the fb source to suit, and the runs start from 247 to 252 ps.

9.8 Model agreement at ss
-------------------------

The settling run at ss held 2.9 ps and asserted lock, but agreed with the model only within 59 % of the step. The
filter floats during the 3 µs bias wait, so vctrl is a few millivolts off the lock voltage at release, and the loop
also sees a frequency step of several hundred kilohertz that the phase-step model leaves out. The start is now
trimmed (note 9.14), and the rest of the gap is the pump's enable step (note 9.15).

9.9 Wrong correction for a lag at ss
------------------------------------

In the ten-cycle run at ss the trimmed lock voltage sat at 0.32 V, near the bottom of the control window. Enabling
the pump pulled vctrl about 4 mV down within 40 ns before the up pulses raised it again, so after ten cycles of a
lag the fb edge had moved 4.3 ps later, not earlier. The band is now chosen on the whole chain, so the lock
voltage stays near vdd/2 (note 4.6). The enable transient is still open (note 9.15).

9.10 Settling run too slow at tt and ff
---------------------------------------

At tt the band chosen at vdd/2 gives 100 MHz/V at the lock voltage, half the plan's gain, and the model bandwidth
with the fixed pump code is 0.51 MHz, under the 0.6 MHz limit. The settling runs at tt and ff were still moving
(from about 160 ps through −80 ps) 2.7 µs after release, so lock was not asserted. The varactor gain at lock and
the filter were then reworked (notes 1.2, 4.6 and 4.7), and the settling runs now lock at tt, ss and ff.

9.11 Repeated time points
-------------------------

ngspice wrote one time point twice at a breakpoint in the settling run at ff, and the measurement refused the trace.
The waveform reader now drops a repeated time point and still fails on time that runs backwards.

9.12 Solver failed on the AC-coupled varactors
----------------------------------------------

With the varactor gates AC-coupled, `.options klu` in the transistor loop decks stopped the open-loop run of the
whole chain on a singular matrix. The decks use ngspice's default sparse solver again.

9.13 Preset trim overshot
-------------------------

The first trim of the filter preset moved it by the frequency error over a fixed gain, which is well off the real
gain near the window's edge, and the second run overshot. Each step now divides by the tuning fit's slope at the
present start voltage.

9.14 Preset pulled the settling run off its start
-------------------------------------------------

The settling deck started its filter at the lock voltage, but the preset held it towards vdd/2 for the 50 ns before
the force write. vctrl fell 37 mV at tt in that time, and once the charge had shared out the loop started 2.7 to
3.5 MHz off the target at tt, ss and ff. The phase-step model leaves that out, so agreement read 98 to 114 %. Probe
runs of 200 ns now move the filter's start voltage by secant steps until the fit puts vctrl within 0.2 MHz of the
target after the preset.

9.15 Pump enable step
---------------------

Enabling the pump pulls vctrl down before the first corrections arrive: 2.2 mV within 20 ns in the settling run at
tt, and 4.6 mV within 30 ns in the ten-cycle run at tt, against the open loop. In the ten-cycle run the step
outweighed ten cycles of a 140 ps lag, and the fb edge moved 10.8 ps later instead of earlier. In the settling runs it
delays the response by about 0.1 µs, and agreement with the model reads 21 % at tt and 44 % at ss. Enabling the pump
in the operating point was tried in the ten-cycle bench, but the detector's state at the operating point then let the
pump sink charge before the first edges, and the fb edge moved 409 ps at ss. The ten-cycle bench now judges each
correction against a run with no error. At tt that run's fb edge ended 28.6 ps later than the open loop's, and
against it a 140 ps lag moved the edge 17.9 ps earlier and a 159 ps lead 19.4 ps later. The step itself is
now below 1 mV at tt and ss in the pump (note 7.10).

9.16 Time step too small in a detector latch
--------------------------------------------

With the PFD's reset gate an a21oi and its flip-flops held in reset until enable, the settling run at ff stopped at
4.30 µs, in lock, on a time step too small at a latch node of the up flip-flop (xpfd.xup.net12). A slight damping
of the trapezoidal rule (xmu = 0.49) in the settling deck let the run finish at tt, ss and ff. At tt it moved the
hold error from 1.31 to 1.90 ps and agreement from 4.00 to 3.85 %. The cause in the latch was not examined.

9.17 Settling deck at the looser tolerance
------------------------------------------

With xtrtol=7 in the co-simulated settling deck, 100 ps steps and fb edges of 17 ps, the fb edges fell on the time
grid. They stood still for about ten cycles after release and then jumped by 27 ps, the pump's charge per cycle
followed, and agreement at tt read 15.1 % against 4.1 % at trtol=1. Edges of 175 ps gave 10.2 %, and a step capped
at 50 ps with those edges gives 6.0 %, at 863 CPU s for the closed run against 939 s at trtol=1 (runs at tt, the
second on a similar load, not side by side). A 25 ps cap gave 4.1 % but cost 1242 s beside 939 s at trtol=1 run
side by side. The settling deck now runs at xtrtol=7 with 50 ps steps and 175 ps fb edges.

9.18 Gain read high from the oscillator's start
-----------------------------------------------

The model bench's first control-load run stepped vctrl up 7 ns into the run and read 191 MHz/V at tt against 151 from
the tuning fit. At a fixed control voltage the tank's frequency still moved between 4 and 10 ns, and by up to 2 MHz
between 10 and 28 ns. The run now holds the high level from the start and steps down once at 20 ns, and reads
147.9, 145.9 and 152.3 MHz/V at tt, ss and ff.

9.19 Start trim off on a mismatch sample
----------------------------------------

The settle bench on tt mismatch sample 2, the sample of least window margin (32.4 ps, before the window's
redesign), stopped in its start trim: after three probe runs the loop was still 0.907 MHz from its target, with the
lock voltage at 0.492 V. The same trim later ran out of its three probes on the nominal cells at tt (note 9.20),
so this stop may have the same cause rather than the sample's mismatch; the sample has not been rerun with the
mended trim, and lock under mismatch stays on the pending list as settle_mismatch.

9.20 Start trim out of probes
-----------------------------

In the CI run of 88df7dd the settle bench at tt stopped in its start trim, 0.522 MHz off after three probe runs,
and ss and ff met the trim's 0.2 MHz only at their third probe. The first step took 60 % of the start offset as
what the preset leaves, but with the loop_filter's tap switches the probes left 15 to 48 % over the three corners
(tt 0.20, ss 0.48, ff 0.16), so the first step fell far short at tt and ff and the secant had too few runs left.
The first step now takes 25 %, and the trim has five probes. Replayed on that run's probe points, the trim ends at
the third probe at tt and ff and the fourth at ss.

9.21 Preset pump nodes solved without rshunt
--------------------------------------------

The settling, ten-cycle and loop decks start the pump's matching and dummy-branch loops and ic_bias at the operating
point of the enabled pump with its output at the lock voltage. That operating point was solved without the 1 GΩ
rshunt that each of those decks runs with. A run of the pump and ic_bias through the logic's 300-cycle bias age from
the bias-off operating point at tt, with the pump held, ended 1.34 mV from the preset at the replica node and
0.19 mV at vp, and within 0.001 mV of the operating point solved with rshunt. The operating point is now solved with
rshunt, and through the same age every preset node comes within 0.2 mV of it 1.03 µs into the run at tt and 1.13 µs
at ss.

9.22 Bias age too short for the preset pump at ss
-------------------------------------------------

The logic's reset holds bias_en low, so ic_bias restarts from the rails at reference edge 2 whatever its presets,
and prebias then holds the pump's matching loop at its diode for the first quarter of the bias age. With the
settling bench's age of 100 cycles the pump at ss was enabled with its replica node 44.7 mV and vp 1.4 mV away from
the operating point. The matching loop recovers faster when prebias opens later, once the bias has settled. The
table gives the worst of the 37 preset nodes at the pump enable and the edge from which every node stays within
0.2 mV, from runs of the pump and ic_bias with the bench's register writes and the pump held.

=====  ======  =========================  =====================
Age    Corner  Worst node at enable (mV)  Within 0.2 mV from
=====  ======  =========================  =====================
100    tt      0.007                      edge 79
100    ff      0.000                      edge 62
100    ss      44.7                       later than edge 122
128    tt      0.000                      edge 78
128    ff      0.000                      edge 61
128    ss      0.006                      edge 117
140    ss      0.000                      edge 113
160    ss      0.001                      edge 109
=====  ======  =========================  =====================

The settling bench now ages the bias 128 cycles (BIASCFG = 32) and releases the pump at edge 130, 13 cycles after
ss needs it.

9.23 Time step too small where the detector resets
--------------------------------------------------

With the pump's nodes preset, the settling run at tt stopped at 1.513 µs, 0.49 µs after release, on a time step too
small at the clock inverter of the PFD's dn flip-flop (xpfd.xdn.clkneg), 0.6 ns after a reference edge. The
trapezoidal rule left the detector's inputs ringing by 10 to 35 mV after each edge, and Gear integration, which
rings by less than 1 mV, let that run finish (hold error 1.67 ps, agreement 5.40 %). The same settling deck at ss
then stopped on Gear at 2.323 µs, 0.8 ns after a reference edge, as the PFD's reset ended and both latches of the
lock window resolved, with the phase error at −24 ps, well inside the window. On the deck that had finished at ss
with the trapezoidal rule, Gear read agreement 6.26 % against 3.15 % and hold error 0.50 ps against 0.87 ps.
A limit of 100 Newton iterations a time point, and gmin of 0.1 nS, stopped at the same point, and the trapezoidal
rule passed it. The deck stays on the trapezoidal rule with xmu = 0.49. The cause in the detector was not found,
and a settling run at any corner can still stop this way.

9.24 Settling bench cost
------------------------

The settling bench waited for the logic's full 300-cycle bias age from a cold pump, so its closed run lasted 5.1 µs,
and each of its four trim probes ran 1.2 µs. With the pump's nodes preset (notes 9.21 and 9.22) the run releases the
pump at edge 130, 1.31 µs into the run, and the probes end at edge 8, since the held pump moves no charge and the
filter's level then stays where the probe leaves it. The table compares the bench before and after, both started
at once at tt on the schematic cells with the extracted divider.

==============================  ============  ============
Figure at tt                    Before        After
==============================  ============  ============
Trim probes, CPU (s)            4, 757        2, 31
Closed run, CPU (s)             5.1 µs, 817   3.35 µs, 548
Bench CPU (s)                   1831          874
Phase step at release (ps)      243.2         243.0
Hold error (ps)                 1.07          1.33
Agreement (%)                   5.11          4.91
==============================  ============  ============

At ss and ff the bench took 912 and 976 CPU s, with every settle row met.

9.25 Start estimate of the ten-cycle bench
------------------------------------------

The ten-cycle bench needed two trim runs of the whole chain because the start estimate from the oscillator bench
missed by 3.9, 6.8 and 0.7 MHz at tt, ss and ff. Two causes add up. The oscillator bench drives the band bits from
ideal sources, while in pll_core they come through sg13g2_buf_1, whose output resistance lets the tank move the
switch gates, and the tank then runs 4.5 MHz faster at tt. The chain's frequency also falls as the tank's swing and
the floating vctrl settle, by 1.0 to 3.4 MHz from the 8 to 12 ns that the oscillator bench reads to the mean over
the trim run, most at ff, and by 1.4 to 3.3 MHz across the ten error cycles. No short run predicts that mean to
0.2 MHz, and the reference is laid on the open run's own fb edges, so the detector sees no frequency error at any
trim. The bench now moves the estimate by a 30 ns probe of the cycles deck, read over 20 to 30 ns, and accepts the
trim run within 3 MHz. The table compares the two benches started together at tt.

=================================  ===============  ==================
Figure at tt                       Two trims        Probe and one trim
=================================  ===============  ==================
Chain error at the preset (MHz)    +0.153           −0.675
Lag move, model (ps)               −22.78, −24.09   −22.40, −24.21
Lead move, model (ps)              +21.98, +24.05   +22.27, +24.14
Move error (%)                     8.61             7.75
Bench CPU (s)                      2994             2594
=================================  ===============  ==================

The correction itself, half the lead's move less the lag's, differs by 0.04 ps between the two. At ss and ff the
bench before, trimmed to −0.190 and +0.188 MHz, moved by −23.79 and +23.73 ps and by −22.72 and +22.42 ps, with
move errors of 0.53 and 9.02 %. The single trim left −0.82 and −1.71 MHz there, and the moves read −24.07 and
+23.96 ps and −22.28 and +23.11 ps, with move errors of 2.13 and 9.63 % at 2390 and 2752 CPU s (the runs before at
ss and ff started later, on a lighter host, so their CPU is not compared). Every move agrees within 0.7 ps, and
counts and signs are equal. These runs came before the preset fix of note 9.21. The band bits of the oscillator
bench are still driven from ideal sources.

9.26 Reference delay in the ten-cycle runs
------------------------------------------

The ten-cycle reference assumes 200 ps through ref_buf, and 30 ns runs of the cycles deck at the trimmed preset
measured 208.8, 263.3 and 172.6 ps at tt, ss and ff. The lag's first detector error is therefore 141.2, 86.7 and
177.5 ps instead of 150 ps, and the zero run does not start exactly in lock. The moves are judged against the
model driven by the errors that each run saw, so cycle_move holds. Note 9.28 mends it.

9.27 One trim limit for two benches
-----------------------------------

The settling and ten-cycle benches read one constant for the frequency error that their start trim leaves. When
the ten-cycle bench's limit went from 0.2 to 3 MHz (note 9.25), the settling bench accepted its first probe at
−1.13 MHz at tt and +0.61 MHz at ff, and in a CI rehearsal agreement read 33.0 % at tt and 17.1 % at ff against
4.9 and 7.7 % after the fine trim, because the model is a phase-step response and leaves the frequency error out
(note 9.14). Each bench now has its own limit, and the settling run keeps 0.2 MHz.

9.28 Trim run folded into the run with no error
-----------------------------------------------

After its 30 ns probe, the ten-cycle bench checked the moved preset with an open trim run of the whole chain, as
long as the ten-cycle runs and with the pump held off, before the run with no error, the lag and the lead. The run
with no error already holds the chain at that preset for the same ten cycles, and the detector sees at most 15 ps
there with no error laid, so it now gives the chain's mean frequency over the ten cycles and the trim check with
it, and the trim run is gone. A second run with no error follows only where the first finds the chain more than 3
MHz off. The probe also measures ref_buf's delay as the mean over its ref_in pulses, and the reference is laid with
that delay instead of the 200 ps assumed, which mends note 9.26. The bench before and after ran side by side at tt,
started together on 24 December 2026 on the schematic cells with the extracted divider, with up to six other bench
runs on the host in the first 20 minutes and none in the last 20. The table compares them.

========================================  ================  ================
Figure at tt                              Trim run          Folded
========================================  ================  ================
Chain error at the preset (MHz)           −0.675            −0.696
ref_buf delay (ps)                        200, assumed      208.8, measured
First detector error, lag and lead (ps)   +141.2, −158.8    +150.0, −150.0
Lag move, model (ps)                      −22.40, −24.21    −22.24, −24.17
Lead move, model (ps)                     +22.27, +24.14    +22.12, +24.11
move_error_pct                            7.75              8.24
count_error, correct_sign                 0, 1              0, 1
Probe, trim, zero, lag, lead (CPU s)      139, 624, 553,    142, –, 553,
                                          542, 531          524, 548
Bench CPU (s)                             2723.9            2100.8
========================================  ================  ================

The chain error of the folded bench is the mean over the ten cycles of the run with no error, and the trim run's is
its own mean. Against the run with no error both benches saw the same errors, +150.0 falling to +131.4 ps for the
lag, and the moves agree within 0.16 ps. The benches were not run at ss and ff side by side.

10. Control logic
=================

10.1 Lock declared with the pump held
-------------------------------------

Once the pump enable waited for the bias age, the lock detector could count quiet cycles on a loop that force had
closed but whose pump was still off. The detector is now held clear until the pump is enabled.

10.2 Testbench read an edge before recording it
-----------------------------------------------

The logic bench recorded the rising edges of bias_en, cp_en and lock at the clock edge that its waits also sampled,
so a case could read a stale edge time. The records are now taken half a nanosecond after each clock edge.

10.3 Detector left reset inside a cycle
---------------------------------------

Once the PFD was held in reset while the pump is off (note 7.10), a cp_en registered on the rising reference edge let
the detector leave reset just after a ref edge. An fb edge that lagged by more than the clock-to-output delay was then
seen alone, and the first pulse was a whole-period dn pulse. cp_en is now registered on the falling edge, so the
detector leaves reset mid-cycle and its first pair of edges is whole.

10.4 Pump drove a filter being preset
-------------------------------------

The sequencer opened the loop on the rising edge, but cp_en only fell on the next falling edge, so at a time-out or a
loss of lock the pump ran for half a cycle into a filter that was already being preset. The logic bench's
every-cycle check caught it. The preset now waits for cp_en to be low.

10.5 Band not centred at the start of a recalibration
-----------------------------------------------------

The band search centres its code on amp_start, one cycle after the state changes, so the first amplitude trial of a
recalibration ran at the old band. The band output is now held at 16 through the whole amplitude search.

10.6 Stage delay of the divider in the counts
---------------------------------------------

tap400 moves a stage delay after tap800 rises, so a reading of both taps at one instant can take the new tap800
with the old tap400 and lose two 1.6 GHz cycles. With 40 ps of stage delay the counts were off by up to 1.8 cycles.
A copy of tap400 taken on tap800's falling edge left unequal quarters and 1.2 cycles of error at 200 ps. Two copies
of tap400, on tap800's falling and then rising edge, give equal quarters, and every count is within one cycle for
stage delays of 0 to 500 ps (the divider's is 148 ps at tt and 204 ps at ss).

10.7 Lock-time margin
---------------------

The cold-start lock time depends on the fb phase at release and ran from 13.6 to 18.8 µs on the nominal plant.
The band trials' settle was cut from 16 to 8 cycles and the amplitude trials' from 40 to 16, since the comparator
answers within two cycles at every corner (note 5.3). The preset taps' wait grew from 32 to 48 cycles (note 1.3).
The worst cold start on the nominal plant is now 17.6 µs.

10.8 Gain read follows the supply
---------------------------------

The preset taps sit at vdd/2 ∓ vdd/12 while the count thresholds assume 0.2 V between them, so the gain reads 5 %
high at 1.26 V and 5 % low at 1.14 V. On an ff-like plant this moved the chosen code from 3 to 2 in a few window
phases. It is not mended. The logic bench accepts any code between the true gain and the gain as read, with the
count's resolution.

11. Noise budget
================

11.1 Edge capacitance missed the next stage
-------------------------------------------

The first estimate of edge jitter held only the cell that drives each node, so out_1g6 counted 18 fF instead of
127 fF and ref 4.7 fF instead of 15.4 fF, and the output edges' jitter came out up to 50 times too large. Every
instance that touches the node is now held with it, and the held current then matches C × slew within 10 % on every
node that is not AC-coupled.

11.2 Gate noise of the device model above 100 GHz
-------------------------------------------------

The held-node `.noise` rises above about 100 GHz, and an alias sum taken to 1 THz added about 8 % to the white part
of fast edges. The sum now stops at ten times the edge's window rate, and the rest is taken as white.

11.3 Detector reset edges started too late
------------------------------------------

The first list of the PFD's reset edges began at net5, but in each flip-flop net6 and net4 switch first, about 75
and 140 ps after reset_n. With them the detector and pump share at tt rose from 0.225 to 0.250 ps.

11.4 Budget split from the model bench
--------------------------------------

The model bench ran the noise budget too, about 19 CPU minutes a corner, so fault_loop_filter could not be aimed
at a row of the model without rerunning the budget at every corner. The budget is now a bench of its own, which
measures the loop and every noise source on the corner's cells and gives the jitter row, and the model bench keeps
the pump current, the filter's .ac fit, the control load, the chain's gain and the lock time. With the fault's
patch applied to a copy, signoff sim of the model bench at tt fitted R1 at 3178 Ω and read a bandwidth of 0.444 MHz,
so the fault now fails bandwidth.

11.5 Several ngspice at once
----------------------------

The model bench ran its four noise and load runs at once, pn two and the cycles bench three, while signoff already
gives each bench run one core and fills all eight. In the CI run of 7dd40b8 the pump's nominal runs, started
beside those benches and beside div2.toml's checks, took 393 to 420 CPU s against 337 to 351 for the same bench's
samples started later. Every bench now runs one ngspice at a time, and `make check` runs div2.toml after
alrix.toml.

12. Build
=========

12.1 make test without the logic bench
--------------------------------------

On a fresh clone in a new virtual environment with none of the packages, `make test` installed requirements.txt
behind its stamp, but four tests of tests/test_logic.py failed, because the target did not build the Verilator logic
bench that they run; `make check` builds it first. `make test` now depends on logic-bench, and the same try then
gave 185 passed.

12.2 CI over its 100 minutes
----------------------------

The CI run of c5b6122, the first with the drawn divider, passed but took 110.2 minutes of wall time, against 88.2
for 234adaa. Benches that hold no divider slowed too. The cp_enable deck took 1318 s
elapsed at tt against 1092 s, and the pump bench's nominal run took 435 CPU s against 285. Run side by side at tt
outside CI, the vco bench took 837 CPU s on the extracted divider and 840 on the schematic, against 671 in the
run of 234adaa. The extraction adds no cost to that bench, and the host ran slower. signoff starts the runs in the
order of the specification's rows, so the ten-cycle run at ff starts about 37 minutes in, behind the pump and duty
samples, and sets the wall time. This is not mended yet. The cost of the pump bench and of the ten-cycle run's
calibration is where time can be won without dropping a row.

12.3 Enable deck waited ten cycles
----------------------------------

The cp_enable deck held the pump off for ten cycles before its enable and ran the code steps in a fourth run of
their own, 1172 CPU s at tt. The held pump sees no pulses and its bias is on from the operating point, so its vp,
nb and dummy nodes moved by less than 0.1 µV between the operating point and cycle 10 at tt. The pump is now
enabled after two cycles, each enable window is ten cycles, and the mid run goes on into the code steps. Side by
side at tt the deck took 537 CPU s against 1172, and 512 and 576 CPU s at ss and ff. The enable step read 0.0019,
0.0026 and 0.0014 mV and the code step 0.827, 0.971 and 0.875 mV at tt, ss and ff, at the tolerances of before.

12.4 Calibration searches from the start
----------------------------------------

The shared calibration (vco.prepare, run by every command bench but logic and reset) searched the tail code and
searched the tail code bit by bit from the top, as alrix_ctrl does, in 26 ns trials, and the band from the middle
of its range. The searches now start from the codes found at each corner (tail 13, 15 and 14, band 15, 10 and 18 at
tt, ss and ff), try the guess and its neighbour first and widen only when both fall on one side, and each tail
trial ends after the comparator's deciding clock at 22 ns (note 5.4). The calibration took 223, 238 and 248 CPU s at
tt, ss and ff against 431, 428 and 506 before, with the same codes, bands and tuning fits. The pn bench at ss went
from 733 to 536 CPU s. The vco bench keeps its full tail search, which tail_margin reads.

12.5 Band table runs
--------------------

The vco bench ran every band of its table for 11 ns, with vctrl stepped at 6 ns and 2.5 ns windows. Only band 16
needs that length, since its swing and supply
current are reported and the mean current over a short window moves by up to 0.15 mA with the window's phase
against the dividers. The other bands step vctrl at 5 ns and read 1 ns windows, which give the band ends of the
11 ns run within 0.4 MHz at tt and 0.8 MHz at ff. An earlier step read the ff ends while they still moved by about
1 MHz a ns. With the calibration of note 12.4 the vco bench took 747 CPU s at tt against 892, side by side, and
658 and 824 CPU s at ss and ff.

12.6 Pump bench searches
------------------------

The pump bench bisected each lock-window side over 16 to 144 ps in six runs, repeated an aligned cycle in every
window run and searched the gain's band from band 16 at tight tolerances. The window search now starts from the
lock window's own races in the mid-level run, read from its internal nodes, on a 2 ps grid, so that the trials
that end a search do not depend on the guess. The band search starts from the corner's band, the alignment run
ends 3 ns in, past the first edges at the detector, and the level runs last three cycles. Side by side at tt the
nominal run took 208.3 CPU s against 309.8, and three mismatch samples 785 against 1033. The nominal runs at ss
and ff took 216 and 230 CPU s. Every figure of the bench agreed with the bench before within its search's 2 ps
grid and the level runs' accuracy.

12.7 CI rehearsal after the bench cuts
--------------------------------------

`.ci/run` on a clean clone of 5cbba34, with an empty HOME and no other run on the host, passed in 84.4 minutes of
wall time and 552.7 CPU minutes of user time, against 106.1 minutes and 770 CPU minutes for 7dd40b8. The table gives
each bench's CPU in that run, as each bench counts its own simulations (ngspice's elapsed time for cp_enable).

==========  =========  =========  =========  ============
Bench       tt (s)     ss (s)     ff (s)     Plan budget
==========  =========  =========  =========  ============
cycles      3224       2909       3419       1500
settle      1155       1123       1144       1500
budget      882        825        965        900
vco         739        719        881        600
pn          –          612        –          600
model       628        578        669        480
pump        307        278        253        240
cp_enable   590        584        565        600
==========  =========  =========  =========  ============

The pump's 30 mismatch samples took 189.8 to 273.5 CPU s each, 7484 CPU s for the bench in all. The runs cost 1.1
to 1.25 times the same runs made while the host held fewer of them. The ten-cycle bench is twice its budget: its
three ten-cycle runs and its one trim run of the whole chain on transistors cost 480 to 580 CPU s each, and no run
can be dropped without dropping a row. CI stays over the plan's 65 minutes and 500 CPU minutes, and
ci_wall_time stays on the pending list with these figures.

12.8 Level runs read two cycles
-------------------------------

The pump bench's three level runs (pump_low, pump_mid and pump_high, and the static-offset run of the model,
settle and loop benches) lasted 42 ns and read the net charge, fb's skew and the vctrl ripple over three cycles
from 7 ns. They now read two cycles from the same start and end one period earlier, at 32 ns, at the tolerances
and step limit of before. The bench before and after the change ran side by side, nominal, at tt and then at ss
on 24 December 2026, on the schematic, with five other bench runs on the host. signoff sim takes no single
mismatch sample, so no sample was run. The columns give the corner and the cycles read.

==================  ========  ========  ========  ========
Figure              tt, 3     tt, 2     ss, 3     ss, 2
==================  ========  ========  ========  ========
spur_dbc            -101.868  -101.897  -102.318  -102.286
offset_ps           12.298    12.264    8.900     8.933
offset_low_ps       -1.952    -1.943    8.900     8.933
offset_mid_ps       -12.298   -12.264   -4.968    -4.962
offset_high_ps      -4.885    -4.908    -6.124    -6.198
window_margin_ps    44.825    44.859    54.074    54.040
ripple_uv           10.521    10.487    9.805     9.842
level runs (CPU s)  213.5     176.3     200.9     145.5
cpu_s               412.0     375.5     349.3     291.4
==================  ========  ========  ========  ========

The offsets moved by 0.074 ps at most (ss, high level), the ripple by 0.4 % and the spur by 0.03 dB; the lock
window and the gain read the same. The charge still drifts by up to 0.015 fC a cycle (0.14 ps, ss, high level), so
neither count reads a settled value, and the shorter run's first two cycles read up to 0.009 fC apart from the
longer run's, from its own time steps. The runs that both benches share differed by up to 30 % in CPU with the
host's load. The static-offset runs of the model, settle and loop benches were not run again.

12.9 Tuning fit in one staircase run
------------------------------------

The shared calibration fits the tuning curve from five 12 ns tone runs, one per control level from vdd/2 − 0.2 V to
vdd/2 + 0.2 V, each read over its last 4 ns. One run that held the first level for 12 ns and each later level for
3 ns after a 0.1 V step, read over the last 2 ns of each hold, was tried in its place. The model bench ran with each
fit side by side at tt on 24 December 2026, on the schematic cells with the extracted divider, with two other
bench runs on the host. The staircase read 3.16223, 3.17547, 3.18943, 3.20386 and 3.21862 GHz against 3.16223,
3.17621, 3.19097, 3.20609 and 3.22116 GHz from the tone runs, so each later level read 0.7 to 2.5 MHz low, more the
later it came. The tank's frequency still falls in the first tens of nanoseconds after its start (note 9.25), and
tone runs read every level at the same age. The lock voltage moved from 0.6598 to
0.6735 V and the gain at lock from 151.5 to 145.4 MHz/V, against aims of 1 mV and 1 %, set so that the pump code,
which follows the secant gain, and the benches' start estimates would not move. The bench cost 349.0 CPU s against
407.7, but the change was not taken, and the five tone runs stay.

12.10 CI rehearsal after the ten-cycle fold
-------------------------------------------

`.ci/run` on a clean clone of fac29be, with an empty HOME and no other run on the host, passed (SIGNOFF OPEN for
alrix.toml, SIGNOFF PASS for div2.toml) in 78.1 minutes of wall time and 500.4 CPU minutes of user time, against
84.4 minutes and 552.7 CPU minutes for 5cbba34 (note 12.7). The table gives each bench's CPU in that run, as each
bench counts its own simulations (ngspice's elapsed time for cp_enable).

==========  =========  =========  =========  ============
Bench       tt (s)     ss (s)     ff (s)     Plan budget
==========  =========  =========  =========  ============
cycles      2309       2100       2484       1500
settle      1072       1046       1109       1500
budget      827        794        920        900
vco         751        684        849        600
pn          –          588        –          600
model       512        526        613        480
pump        210        196        227        240
cp_enable   599        609        600        600
==========  =========  =========  =========  ============

The pump's 30 mismatch samples took 169.9 to 277.4 CPU s each, 6668 CPU s in all against 7484. The ten-cycle bench
fell by 915, 809 and 935 CPU s at tt, ss and ff and the pump's nominal runs by 26 to 97 CPU s. The benches that
were not changed took from 18 % less to 6 % more than in note 12.7, the model bench at tt least and cp_enable at ff
most. The wall time splits as follows: 0.8 minutes of build and tests, 59.8 minutes for the rows, 15.9 minutes for
the planted faults and 1.7 minutes for div2.toml. The fault on the bandwidth row simulates that row alone, at tt,
ss and ff, with the model bench, and signoff ran those three runs two at a time, so the run at ff started only when
ss had ended, 7 minutes in, and ended 15.9 minutes after the rows. No row's run was left by then, so the tail is
the model bench at ss and at ff one after the other, with six or seven cores idle. CI stays over the plan's 65
minutes, the CPU stands 0.4 minutes over its 500, and ci_wall_time stays on the pending list with these figures.

12.11 Tuning fit from four tone runs
------------------------------------

The shared calibration fitted a cubic by least squares to five tone runs, from vdd/2 − 0.2 V to vdd/2 + 0.2 V in
0.1 V steps. The cubic now passes through the four runs at ±0.1 V and ±0.2 V, and the run at vdd/2 is no longer
made. The secant gain, which sets the pump code, reads the same two runs as before. The tone runs are the same decks
in both fits, so the fit was first recomputed on the tone runs of the CI rehearsal of fac29be (note 12.10). The
table gives the lock voltage and the gain at lock of both fits there, and how far the cubic through four runs reads
from the run that it leaves out.

======  ================  =================  ==================  ==================  ===============
Corner  Lock, five (V)    Lock, four (V)     Gain, five (MHz/V)  Gain, four (MHz/V)  vdd/2 run (MHz)
======  ================  =================  ==================  ==================  ===============
tt      0.65985           0.65984            151.48              151.48              +0.004
ss      0.51979           0.51933            149.71              149.89              +0.152
ff      0.65247           0.65311            151.41              151.57              −0.202
======  ================  =================  ==================  ==================  ===============

The lock voltage moved by 0.64 mV at most and the gain by 0.12 %, inside the aims of note 12.9. The model bench
before and after ran side by side at tt on 24 December 2026, on the schematic cells with the extracted divider, with
up to four other bench runs on the host. It read vlock_bench_v 0.659848 and 0.659836 V, kvco_bench_mhz_v 151.482 and
151.475, pump_code 3 in both, bandwidth_mhz 1.00212 and 1.00298, peaking_db 0.9772 and 0.9766 and lock_time_us 17.465
and 17.445, and took 458.5 and 445.9 CPU s. The bandwidth moved with kvco_mhz_v of the control-load run (148.62 and
148.75 MHz/V), which ran 1 µV apart in level. Each tone run takes 20 to 29 CPU s, and the calibration runs 13 times
in CI.

12.12 Model bench plant runs
----------------------------

The model bench bisected each side of the lock window in four runs between 25 and 85 ps, measured each of the
eight pump codes in an operating-point run of its own and the chosen code twice more, for the loop's pump current
and for the static offset, and read the ends of its three measured bands in 11 ns runs. The window search now starts
from the last errors inside the window that the bisection found at each corner, on the bisection's own 3.75 ps
grid. Each side tries its first error and the next grid error above it, and widens as the tail-code search does
only when the two do not bracket the edge, so two runs end the search when the first errors hold. A first error one
or two grid steps off takes four runs, as the bisection did, and one further off takes up to six. The eight codes
run in one session with the code bits altered between operating points, and the loop and the static offset take
the chosen code's current from it. Those currents agree with the separate runs' within 4e-9 of their value at tt
and exactly at ff. The band ends take the vco bench's short runs (note 12.5), because the model uses only their
frequencies.

The first errors of the window search are given in the following table.

======  =========  ========
Corner  Lead (ps)  Lag (ps)
======  =========  ========
tt      58.75      51.25
ss      66.25      58.75
ff      51.25      43.75
======  =========  ========

The bench before and after the change ran side by side at tt and then at ff on 24 December 2026, on the schematic
cells with the extracted divider. Both runs of a pair were started together, and the host's load average was 1.4 to
2.4 at tt and 0.9 to 2.1 at ff with both runs on it. The changed runs were also run again from their decks, two at a
time, for their own CPU. The table gives the rows' figures, every figure that moved and the CPU.

====================  =========  =========  =========  =========
Figure                tt before  tt after   ff before  ff after
====================  =========  =========  =========  =========
bandwidth_mhz         1.00212    1.00212    0.858393   0.858393
peaking_db            0.977156   0.977156   1.22725    1.22725
lock_time_us          17.465     17.465     16.255     16.255
window_lead_ps        58.325     58.325     51.39      51.39
window_lag_ps         58.793     58.793     49.97      49.97
plant_error_mhz       0.313084   0.313452   0.219191   0.215822
band_fit_error_mhz    0.166859   0.1541     0.293227   0.271088
changed runs (CPU s)  129.5      90.2       158.9      106.5
bench CPU (s)         457.8      430.6      500.8      451.2
====================  =========  =========  =========  =========

Every other printed figure read the same. The band ends moved by 0.04 MHz at most at tt and 0.09 MHz at ff (band
19, high end), and these moves account for the plant's error and the tank law's fit error above. The window search
on the cells of the CI run at ss read 64.995 and 67.54 ps in two runs, as the bisection did in four. The runs that
both benches share (calibration, band picks, tone runs and control_load) took about 8 % more wall time in the run
after than in the run before at tt, so the bench CPU at tt fell by less than its changed runs.

12.13 Pump bench runs
---------------------

The pump bench's level runs lasted half a period past their two-cycle window, because the ripple's drift is the mean
over one period centred on each point. The ripple is now read over the first cycle of the window, and the runs end
with the window at 27 ns, at the tolerances and step limit of before. Up to 27 ns a run matches the previous one
point for point. The last 5 ns held a ref fall and about 320 of the run's 2215 time steps (tt, mid level). The two-
cycle window of note 12.8 also ended one rounding step short of 27 ns, so its mean charge left out the last time step
(95 ps at ss on mismatch sample 3, high level). The window now ends on that step, and the offsets agree with the
charges printed for each cycle. The two changes were checked again on the waveforms of the CI rehearsal of fac29be,
all 33 runs. Together they moved the ripple of each run by 0.95 % at most and an offset by 0.13 ps at most (ss,
sample 3, high level), with a median move of 0.011 ps. The bench before and after the change ran side by side,
nominal, at tt and then at ss on 24 December 2026. The runs used the schematic cells with the extracted divider, and
the host's load average was 1.0 to 2.1. signoff sim takes no single mismatch sample, so no sample was run. The
columns of the following table give the corner and the bench.

===================  ========  ========  ========  ========
Figure               tt, old   tt, new   ss, old   ss, new
===================  ========  ========  ========  ========
spur_dbc             -101.897  -101.925  -102.286  -102.232
offset_ps            12.264    12.243    8.933     8.933
offset_low_ps        -1.943    -1.943    8.933     8.933
offset_mid_ps        -12.264   -12.243   -4.962    -4.946
offset_high_ps       -4.908    -4.889    -6.198    -6.181
window_up_ps         57.123    57.123    63.109    63.109
window_dn_ps         55.068    55.068    62.973    62.973
window_margin_ps     44.859    44.880    54.040    54.041
ripple_uv            10.487    10.452    9.842     9.903
kvco_max_mhz_v       153.305   153.305   156.194   156.194
level runs (CPU s)   95.8      86.2      94.8      82.4
pump_window (CPU s)  39.4      38.9      43.6      42.3
bench CPU (s)        190.7     180.8     189.0     180.1
===================  ========  ========  ========  ========

The lock window, the gain and the pump currents read the same. Runs that did not change differed by up to 2.8 CPU s
between the two benches. A single cycle for the charge was tried on the CI waveforms and not taken. The charge moves
by up to 0.047 fC from one cycle to the next (ss, sample 3, high level), and one cycle would move that offset by 0.2
ps. A run that started its window at 5 ns moved the offsets by up to 0.16 ps and the ripple by 3.4 %. Ending the runs
with the window and extending the drift past it as a line or a parabola moved the ripple by 2 to 6 %. Other trial
layouts for the lock window were compared on the 66 guesses of that CI run, at about 10 CPU s a run and 7.5 CPU s a
trial. Two trials a run for a side still searching cost 66 CPU s on average and three first trials a side cost 67 CPU
s, against 61 CPU s for the present search, which is kept. The gain runs were not changed, because the tank still
drifts early in a run and shorter picks moved the gain by more than 0.5 % or changed the band. The static-offset runs
of the model, settle and loop benches use the same level run and were not run again.

12.14 Lock window deck
----------------------

The lock_window deck ran a fixed list of four errors (0, 30, 60 and 100 ps) on each side before its bisection of five
steps from 0 to 160 ps. The bisection never used them, and no row reads them. One run with no error now prints late
and the width difference there, and the bisection follows as before. The deck before and after ran side by side at tt
on 24 December 2026, with up to four other bench runs on the host. Both read window_lead_ps 58.125 and window_lag_ps
55.14, with late clear and a width difference of 3.58 ps at zero error, and they took 215.7 and 131.6 CPU s of user
time.

12.15 Oscillator sensitivity runs
---------------------------------

The phase-noise estimate reads the oscillator's ISF from four kick runs, budget_pn_isf with no charge and
budget_pn_isf_outp, budget_pn_isf_outn and budget_pn_isf_tail with 2 fC kicks at 20 phases, and these held about
three quarters of the oscillator's noise CPU. The kick runs now take 150 time steps a cycle in place of 200, with
the same phases, spacing of two cycles, 3 ns start and kick of four steps. The budget bench ran before and after the
change side by side at tt on 24 December 2026, on the schematic cells with the extracted divider, with a load
average of up to 1.9 on the host's 8 cores. The figures are estimates from simulated sensitivities and .noise device
densities, since ngspice's devices are silent in transient. The budget bench prints only the total at 1 MHz, so the
sources were read from the same runs by the phase-noise bench's code.

The table gives the figures of both runs at tt.

==========================  ==========  ==========
Figure                      200 steps   150 steps
==========================  ==========  ==========
pn_1mhz_dbc                 -110.970    -110.970
pn_1mhz_tail_dac_dbc        -113.253    -113.254
pn_1mhz_ic_bias_dbc         -116.882    -116.882
pn_1mhz_varactor_bias_dbc   -121.410    -121.410
pn_1mhz_coil_dbc            -125.793    -125.793
pn_1mhz_core_pair_dbc       -127.183    -127.161
pn_1mhz_band_bank_dbc       -135.039    -135.040
pn_1mhz_loads_dbc           -141.635    -141.636
pn_1mhz_varactors_dbc       -143.973    -143.975
ISF symmetry (%)            1.129       1.154
kick frequency (GHz)        3.20215     3.20194
jitter_ps                   0.667775    0.667764
jitter_oscillator_ps        0.575366    0.575353
kick runs (CPU s)           305.1       215.7
budget_cpu_s                571.3       486.1
bench CPU (s)               869.3       772.4
==========================  ==========  ==========

The core pair moved by 0.022 dB and every other source by 0.002 dB at most. The kick runs oscillate 0.21 MHz
slower, which is the trapezoidal rule's slowing of (ωh)²/12 at the longer step, and the kick spacing follows it.
The kick runs took 7961 time points in place of 10543. At ss and ff the kick, cycle noise and bias runs were
repeated at 150 steps on the cells and tone runs of the CI rehearsal of fac29be, and every source read within
0.1 dB of that rehearsal (pn_1mhz_dbc -111.919 against -111.922 at ss and -109.414 against -109.415 at ff). The
kicked runs kept the reference run's time steps at all three corners.

Three other leads were tried and not taken. Ten kick phases, read from every other kick of the rehearsal's runs,
moved the total by 0.03 dB at most but the core pair by 0.96 dB at tt and the tank sources by 0.35 dB at ff, because
ten samples resolve neither the core pair's conduction window nor the ISF's fundamental well enough. At 100 steps a
cycle the step control cut steps after some kicks, so the kicked runs left the reference run's time grid and the
bench stopped. A 2 ns start saved 6 % of the time points, but the amplitude was still about 1 % above its settled
value and the tank sources read 0.25 dB lower at tt.

12.16 CI rehearsal after attempt 3
----------------------------------

`.ci/run` ran on a clean clone of 5c4120c with an empty HOME and nothing else on the host, from 22:12 on 24 December
2026, after the changes of notes 12.11 to 12.15. It passed (SIGNOFF OPEN for alrix.toml) in 73.96 minutes of wall
time and 481.9 CPU minutes of user time on 8 cores, as `time .ci/run` reported them (2.2 minutes of system time),
against 78.1 and 500.4 for fac29be (note 12.10). The wall time splits into 1.1 minutes of build and tests, 58.4
minutes for the rows, about 12 minutes for the planted faults and 2.4 minutes for div2.toml. The table gives the
bench CPU that was read from that run's command logs. The machine restarted before the rest was read, and the run's
folder went with it, so the pump's, pn's and cp_enable's figures and the budget bench's at ff of that run are not
known.

==========  =========  =========  =========
Bench       tt (s)     ss (s)     ff (s)
==========  =========  =========  =========
cycles      2631       2364       2470
settle      1213       1221       1256
vco         931        793        870
budget      848        824        –
model       468        389        444
==========  =========  =========  =========

The host ran slower than in the rehearsal of fac29be. The benches whose only change in this attempt was the shared
calibration, 20 to 29 CPU s shorter, took from 1 % less to 24 % more CPU: the vco bench 931, 793 and 870 CPU s
against 751, 684 and 849, the settle bench 1213 to 1256 against 1046 to 1109 (its closed run 847 CPU s at tt against
about 590) and the ten-cycle bench 2631, 2364 and 2470 against 2309, 2100 and 2484. The model bench, cut in note
12.12, took 468, 389 and 444 against 512, 526 and 613. The total CPU fell by 18.5 minutes and the wall time by 4.1.

The rows alone keep the 8 cores busy for 58.4 minutes, and the fault on the bandwidth row adds the model bench at
ss and ff one after the other, about 12 minutes with six or seven cores idle. To keep to 65 minutes the rows' CPU
would have to fall by a further 9 minutes of wall time, about 70 CPU minutes or 15 % of it, on a host that runs
the same benches 10 to 25 % apart from one rehearsal to the next. The ten-cycle bench and the pump's samples hold
nearly half the CPU and run at the tolerances that their rows' accuracy needs. The three attempts (ci_wall_time,
attempts 1 to 3) took CI from 106.1 to 73.96 minutes and from 770 to 481.9 CPU minutes; the CPU is within the plan's
500 minutes, the wall time is not within its 65, and ci_wall_time stays on the pending list with this figure.

13. Divider layout
==================

13.1 Kit resistors dropped by their corner
------------------------------------------

The first layout failed 27 rules of the kit's DRC deck (Cnt.j, Gat.f, Sal.e and others), all in the tail rows.
Magic's gencell places a generated cell by its lower-left corner, so every rppd unit of the bias row sat 4.9 µm
higher than drawn and lay across the tail transistors. Each generated cell is now moved after placement so that
its own origin, the centre of the device, lands on the point asked for.

13.2 Previous drawing read back
-------------------------------

A second run wrote an empty GDS with "Failure to read entire subtree". `load div2` had read the previous run's
div2.mag, whose generated subcells were never saved. The script now deletes its own outputs before it starts.

13.3 Metal2 islands and doubled vias at the resistor contacts
-------------------------------------------------------------

The rppd generator draws its own Via1 and Metal2 pad on each contact by default. Where nothing else met them they
broke the Metal2 minimum area (M2.d, 10 places), and where the routing's own via fell on them the merged cut
broke V1.a. The resistors are now drawn with `vias 0`, and the routing places the only via.

13.4 Metal4 bridges too close
-----------------------------

The Metal4 bridges between the latches were 0.3 µm wide on a 0.6 µm pitch, with 0.4 µm via pads. The pads left
notches, and widening the bridges to 0.4 µm left 0.2 µm between them (M4.b, 0.21 µm). They are now 0.4 µm wide on
a 0.7 µm pitch.

13.5 Spines split by rounding
-----------------------------

The vss label fell on empty space because the master's vss spine ended short of it. Spine positions come from
arithmetic such as 6.5 − 3.3 + 0.6, and 3.8000000000000003 and 3.8 were kept as two spines, each drawn only
over its own connections. Positions are now rounded to 1 nm before they are compared.

13.6 Resistors missing from LVS and extraction
----------------------------------------------

netgen found no rppd in the layout. Magic writes rppd without the EXTBlock layer (111/0) that marks it, and reads
a GDS back without recognising the resistor unless the layer is there (0 rppd read back from the unmarked GDS, 12
from the marked one). layout/extblock.py draws EXTBlock over each rppd cell's pSD and SalBlock, as the kit's own
cell does, and the extraction reads the marked GDS back rather than running in the drawing session.

13.7 One extracted device per finger
------------------------------------

Magic extracts every gate finger as a transistor, 98 in place of the schematic's 15, and the duty bench at tt
then took 13.5 CPU minutes against 9.4 for the schematic, run side by side. alrix/fingers.py merges the
fingers that share gate, bulk, length and both ends into one device with summed width, ng and exactly summed
junction areas and perimeters. The same bench then took 9.6 CPU minutes against 9.5 for the schematic, side by
side, and gave a nominal duty cycle of 49.96 % (schematic 49.85 %).

13.8 Extracted capacitors in Magic's order
------------------------------------------

Two builds of one tree wrote the extracted divider's capacitors in different orders, and since ngspice's matrix
and time steps follow the netlist's order, one bench gave slightly different figures on the two builds. The finger
merge (alrix/fingers.py) now writes the capacitors sorted by their nets, with Magic's floating-node comments kept,
so that every build of one tree simulates alike.

13.9 Dummy end fingers
----------------------

Every transistor row of the divider ends in an off dummy finger at each side, so that no half of a pair sits
at the diffusion's edge. The data and latch rows were redrawn in pairs of fingers with the shared source at
both ends (the A drain had owned both ends, and carried 7.28 µm² of junction against 6.08 µm² on the B
drain), and the clock rows as AABB with the tail at both ends. Each dummy's gate and outer strip go to the
substrate tie beside the row, and the schematic has the dummies as devices. The first drawing tied both sides
of each dummy to the row's shared node, and Magic then wrote one finger with as=0 and the other with the
node's whole area (10.96 µm² on master_track against 1.06 µm² drawn). With the outer strip on vss the areas
come out as drawn. alrix/fingers.py now stops on a merged device with a zero junction area or perimeter. The
columns widened from 13 to 15 µm for the tail row and its dummies, and the area grew from 2894.7 to 3037.1
µm². The extracted divider halves up to 5.475, 4.8 and 5.825 GHz at tt, ss and ff (5.35, 4.6 and 5.7 before),
from `signoff run -j 1 signoff/div2.toml` of b4d17e7 and of ea20772.

13.10 Tail finger width
-----------------------

The schematic gave each tail as 24 fingers of 2 µm, the mirror reference's own finger, while the layout drew
twelve 4 µm fingers. Drawn as 24 fingers, the tail mirrored exactly 1:12 and carried 0.527 mA at tt and 0.330
mA at ss and −40 °C in the duty deck, against 0.577 and 0.384 mA with 4 µm fingers, and duty_cold missed at
46.30 % (3σ of 30 samples). The tail is therefore drawn as twelve 4 µm fingers, and the schematic now says so.
The mirror's ratio is above 1:12 and moves with the corner. A unit-matched mirror would need a larger ratio.

13.11 A stalled case in the range bench
---------------------------------------

With the faster layout the range search at ff stepped to 6 GHz, where the divider stalls. `meas` found no
ninth rise and printed an error, and the ff run was rejected. The deck now counts the rises after the settling
time and measures only when there are ten or more, so a stalled case reads as zero and fails.

13.12 Mismatch draws after the dummies
--------------------------------------

With the dummies the duty deck's 30 samples at tt spread more (σ 0.376 % against 0.301 %). The seven added
devices shift ngspice's random sequence, so each sample is another draw. With those devices taken out of the
netlist again, the samples gave σ 0.302 % and matched the earlier ones sample by sample (correlation 0.9998).

14. Logic flow
==============

14.1 Tap clocks in the constraints
----------------------------------

The logic has three clocks, not one. Besides the 100 MHz reference, alrix_tap clocks its counter by tap400 and
the two quarter copies by tap800, the oscillator divided by 8 and by 4. The band search can take the oscillator to
the top of its coverage (3.83 GHz at ff in the vco bench of the CI run of 7dd40b8), so the taps are timed at
1.04 and 2.08 ns. Both corners are timed at those periods, although the slow corner's own coverage ends at
3.68 GHz.

14.2 Router held by a pin beside the core ring
----------------------------------------------

With pins on all four edges, the pin placer put tap400 on Metal3 at the left edge, 0.1 µm from a VDD via stack of
the core ring, which stacks Metal2 to Metal5 at every row on the left and right edges. The detailed router carried
one Metal3 spacing error from its 4th to its 19th iteration, about 3 of its 6.9 CPU minutes (flow run 1). Pins are
now placed on the top and bottom edges only (PLACE_PINS_ARGS), where the ring has no stacks below TopMetal1.

14.3 Derates lost after synthesis
---------------------------------

ORFS writes each stage's SDC with OpenSTA's write_sdc, which leaves set_timing_derate out, so every stage after
synthesis repaired timing without the 5 % derate. flow/setrc.tcl, which ORFS sources right after each stage's SDC,
sets the constraint file's derates again.

14.4 Tap copy path at the slow corner
-------------------------------------

quarter_late launches on the fall of tap800 through a clock inverter that the tree builder does not balance, and
quarter_later captures on the next rise, half a tap800 period later. At the slow corner the path missed by 72 ps
(flow run 2: launch latency 0.259 ns against 0.175 ns at capture, clock-to-Q 0.279 ns, setup 0.199 ns). A delay
cell (sg13g2_dlygate4sd1_1) is now placed on quarter_later's clock after the tree is built, and the path has
+0.119 ns at slow and +0.328 ns at fast, with 0.598 and 0.526 ns of hold slack (run flow-2).

14.5 Reset synchroniser of the tap domain
-----------------------------------------

rst_n into the tap domain's reset synchroniser was first held within one tap400 period, like the Gray counts, which
its 3 ns input budget alone exceeds (−1.77 ns at slow, flow run 1). It is bounded by one reference period now. The
release of the quarter copies from tap_rst_n missed recovery by 0.22 ns at slow in the same run. The copies run
without enable and follow tap400 from their first edge, long before a count starts, so that release is a false path.

14.6 Switching activity in the power session
--------------------------------------------

OpenSTA took set_power_activity -global -activity against the fastest clock, tap800, although -clock named the
reference, so every data net switched eight times too often and power read 7.20 mW in place of 4.51 mW on the
routed design of flow run 2. The activity is now given as a density, 0.01 transitions a ns.

14.7 Detailed routing time
--------------------------

Detailed routing took 412 CPU s at 40 % utilisation with the stuck pin (flow run 1), 272 s at 55 % with the pins
moved (run 2) and 180 s with a site of padding on each side of every cell (run 3). A placement density of 0.80 from
the start took longer and left 12 ps of setup slack at slow in place of 87 (run 5), so the density stays at 0.65
and the placer raises it to 0.78 and 0.73 for the padded cells. Clock buffers without buf_16 cut the power at
typical from 4.68 to 4.23 mW (runs 3 and 4).

14.8 Logic power over its row
-----------------------------

The routed logic draws 4.23 mW at typical (run flow-2), against the stretch row's 1 mW and the first-cut budget of
0.5 mW. The clock pins of the 303 registers take 2.27 mW at about 55 fJ each a reference cycle, and the clock trees
1.71 mW, of which the tap trees run at 400 and 800 MHz. The flow cannot bring this under 1 mW. Clock gating or fewer
registers in the RTL would be needed.

14.9 CPU of the flow script
---------------------------

bash's times builtin in a pipe reports the subshell's children, which had none, so run.sh first printed a bench CPU
of 0.0 s. It now writes the times to a file and reads that.

15. Wire loads
==============

15.1 Estimates far below the drawn divider
------------------------------------------

The drawn divider carries 0.15 to 0.25 fF for each µm of routed metal, close to the 0.173 fF/µm of the stock
OpenROAD platform's signal wires, but 8 to 10 times the schematic's estimates on its latch outputs, because every
finger strip and gate contact is stubbed to a spine (mn carries 150 µm of metal in a 28 µm cell). The estimates of
ic_bias, vco_core, band_bank, tail_dac, amp_det, pfd, lock_window, cp, loop_filter and ref_buf were set again from a
length for each net, at 0.21 fF/µm among neighbouring tracks (div2 mn), 0.15 fF/µm alone on upper metal (div2 ckp)
and 0.23 fF/µm over gate rows (div2 ib_cml), with 2.2 and 1.3 fF for each bottom and top plate of cap_cmim. A strip
counts its finger and 3.5 µm, a gate contact 3 µm. Long and wide nets rose most: the tank from 10 to 150 fF a side,
the oscillator's tail node from 40 to 500 fF in all, the detector outputs from 3 to 25 and 30 fF. The band bank's
plates, the pump's unit nodes and code lines, the detector's reset and drive nets, the lock window's drive and RC
nodes and ref_buf's output had none and got one. Each value is written beside its capacitor with the net it follows.

15.2 Comparator trip and lock window moved by their own wire
------------------------------------------------------------

The 7 fF of wire on amp_det's sensing nodes sits in its capacitive divider and moved the trip from 796 to 980 mV
at tt, over amp_trip's 900 mV. CCP and CCN went from 3.0 to 3.6 µm, so that more of the divider follows the
cap_cmim corner, and the trip is 796, 736 and 864 mV at tt, ss and ff (amp_det deck, runs wire-amp-after3-tt,
-ss and -ff). The 4 fF on each RC node of the lock window widened it to 79.9 ps at ss, and by scaling past 85 ps at
the ss and −40 °C crossing. Its four capacitors went from 2.6 to 2.02 µm, which gives 58.3 and 59.6 ps at tt, 69.6
and 63.5 ps at ss and 74.9 and 73.8 ps at the crossing (lock_window deck, runs wire-lw-after2-tt, -ss and
-ss_cold).

15.3 Coverage moved down
------------------------

With the wire loads and band_bank's 21 µm fixed capacitor, the coverage fell from 2.883 to 3.596 GHz to 2.812 to
3.434 GHz at tt (vco bench, runs wire-vco-before-tt and wire-vco-after-tt, side by side), and its top was 88 MHz
above 3.28 GHz at ss and 42 MHz at the ff, 1.26 V, −40 °C and cap wcs crossing. The fixed capacitor is now 19.2 µm
square (553 fF differential in place of 662 fF), which centres the coverage again. The table gives the vco bench on
the final cells (runs wire2-vco-tt, -ss, -ff and, from the crossings configuration, wire2-vco-ff_wcs, four at
once).

============================  ======  ======  ======  ========  ============
Figure                        tt      ss      ff      ff_wcs    Limit
============================  ======  ======  ======  ========  ============
Lowest frequency (GHz)        2.891   2.800   2.957   2.777     at most 3.12
Highest frequency (GHz)       3.568   3.511   3.598   3.454     at least 3.28
Least band overlap (MHz)      44.8    33.4    60.0    48.6      at least 1
Tail code                     14      16      14      15
Codes from the nearer end     14      15      14      15        at least 4
Bench CPU (s)                 530     501     570     547
============================  ======  ======  ======  ========  ============

15.4 Loop figures on the wire-loaded cells
------------------------------------------

The table compares the loop's figures before the wire loads with runs on the final cells: the wire loads, the
19.2 µm fixed capacitor, ref_buf's detector branch (note 8.9) and the delayed code lines (note 7.15). Before is the
CI run of 234adaa for the model bench's figures, that of fac29be for the jitter, the phase noise and the settling
agreement (notes 12.10 and 12.15), and run cycles-after-tt of note 6.9 for the ten-cycle bench. The model and
budget runs after (fb-model-CORNER, fb-budget2-CORNER) were made before the delayed code lines, which act only while
a code bit moves. All are schematic cells with the extracted divider. The jitter is a model estimate from simulated
sensitivities and device noise.

==================================================  ======================  ======================
Figure                                              Before (tt / ss / ff)   After (tt / ss / ff)
==================================================  ======================  ======================
Bandwidth (MHz)                                     1.005 / 1.191 / 0.864   0.965 / 1.171 / 0.825
Control load (pF)                                   5.66 / 6.09 / 5.16      5.78 / 6.31 / 5.29
Cold start to lock (µs, at most 20)                 16.89 / 17.86 / 16.23   16.46 / 19.07 / 16.30
Jitter (ps, at most 1.5)                            0.664 / 0.664 / 0.803   0.831 / 0.830 / 0.972
Phase noise at 1 MHz, ss (dBc/Hz, at most −106)     −111.92                 −109.06
Settling agreement at tt (%, at most 20)            4.89                    3.63
Ten-cycle move error at tt (%, at most 30)          5.66                    10.28
Ten-cycle lock voltage and band at tt               0.554 V, 14             0.646 V, 15
==================================================  ======================  ======================

The oscillator's share of the jitter is 0.741, 0.599 and 0.933 ps. It rose because the tail node now carries 500 fF of wire (40 fF before), and the
phase-noise bench at ss gives the tail DAC −110.8 dBc/Hz at 1 MHz (run wire2-pn-ss). The lock time at ss comes
within 0.9 µs of its limit. The ten-cycle bench at tt took 2030 CPU s beside five other runs (int-cycles-tt)
against 1560 s before, and the settling bench 944 s (int-settle-tt). The ten-cycle probe now reads ref_buf's delay
on ref_det, 223.4 ps at tt (fb-cycles-tt), where note 9.28's figures were read on the shared reference net. The
duty deck's cells did not change, and it gave 47.35 to 51.66 % at ss and −40 °C as before (run wire2-duty).
