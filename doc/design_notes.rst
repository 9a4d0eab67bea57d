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
coefficient then stays within 0.82 to 1.23 of nominal over tt, ss, ff and the crossings.

2.3 Self-cascode headroom when hot
----------------------------------

The self-cascode holds its gate node at 1.04 V at tt and up to 1.14 V when hot, so its mirror device leaves saturation
above about 100 °C. This is not fixed. It trims the hot tail current but makes ib_tail rise 8 % from 1.14 to 1.26 V
at ss and 125 °C.

2.4 Tail DAC range
------------------

The first tail DAC (5 mA ± 30 %) could not absorb the reference's own spread of 0.68 to 1.38 over the corners. It
was re-centred on the loaded tank's need with a 0.26 mA step and a 0.3 mA offset, which puts the calibrated code at
16 or 17 at tt, ss and ff. At the ss and −40 °C crossing the reference falls to 0.40 of typical and code 31 gives
only 3.84 mA, below the tank's need, so that crossing is still open.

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
