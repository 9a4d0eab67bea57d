.. Template of doc/datasheet.rst. make datasheet fills each "insert" comment below from the last sign-off run.

=====================================
Alrix 3.2 GHz integer-N PLL datasheet
=====================================

1. Description
==============

Alrix is a 3.2 GHz integer-N charge-pump PLL on IHP SG13G2, the general clock generator of a system on chip. A
100 MHz reference is multiplied by 32. The LC oscillator gives the 3.2 GHz output, a CML divide-by-2 the 1.6 GHz
output, and a TSPC divide-by-16 the feedback clock. It runs from 1.2 V ±5 % between −40 °C and 125 °C.

A tri-state PFD drives a current-steering charge pump of eight codes, 25 µA a step from 25 µA, into a third-order
passive filter of rppd and cap_cmim. The oscillator is a cross-coupled NMOS pair on a pi-model coil of Q 10, tuned by
a 5-bit cap_cmim band bank and one MOS varactor pair. Its tail current comes from a 32-code DAC fed by ic_bias, which
holds a replica of the core transistor so that the tail follows the specific current over process and temperature.
An amplitude comparator tells the logic when the swing has reached its target.

The control logic alrix_ctrl runs on the reference clock. After reset it trims the tail current against the
amplitude comparator, searches the band by counting the divided oscillator, sets the pump code from the measured
oscillator gain, closes the loop and asserts lock. A calibration that cannot reach its target asserts cal_fail.

2. Block diagram
================

The analog blocks are leaf cells, and alrix_ctrl is synthesisable SystemVerilog. The diagram shows the signal flow.

::

    ref_in ─► ref_buf ─► pfd ═up/dn═► cp ─► loop_filter ─vctrl─► vco: coil, vco_core, band_bank,
                          ▲   ║                  ▲ preset, taps          tail_dac, amp_det  ◄── ic_bias
                          │   ╚═► lock_window ─late─► alrix_ctrl          │
                          │                           ▲ tap400, tap800    ├─► c2c ─► out_3g2
             fb ◄─ tspc_div16 ◄─ c2c ◄─ div2 ◄──────────────────────────┘
                                  └─► out_1g6

3. Pins
=======

Every analog block is supplied from vdd and vss, and no bias current or voltage enters from outside. The pins are
listed below.

=========================================  =========  ===================================================
Pin                                        Direction  Function
=========================================  =========  ===================================================
vdd, vss                                   supply     1.2 V ±5 %
ref_in                                     input      100 MHz CMOS reference
out_3g2                                    output     3.2 GHz CMOS clock into 100 fF
out_1g6                                    output     1.6 GHz CMOS clock into 100 fF
rst_n                                      input      reset, asserted low, released synchronously to ref_in
reg_addr[3:0], reg_wdata[7:0], reg_we      input      register write port on the reference clock
reg_rdata[7:0]                             output     register read data
lock                                       output     asserted while the loop is locked
cal_fail                                   output     asserted when a calibration cannot reach its target
                                                      or the lock wait times out
=========================================  =========  ===================================================

4. Registers
============

The registers are written and read on the reference clock. Their map is given below.

=======  ========  ==========================================================================  =========
Address  Register  Bits                                                                        Reset
=======  ========  ==========================================================================  =========
0x0      CTRL      0 enable, 1 recalibrate (strobe, reads 0), 2 force, 3 pump enable            0x08
0x1      BAND      4:0 band override, read back as the band in use                             16
0x2      AMP       4:0 tail code override, read back as the code in use                        16
0x3      PUMP      2:0 pump code override, read back as the code in use                        3
0x4      LOCKCFG   5:0 lock count less one, 7:6 late cycles in a row that drop lock, less one  0xFF
0x5      BIASCFG   7:0 bias age before the pump is enabled, in steps of 4 reference cycles     75
0x8      STATUS    0 lock, 1 lock lost, 2 amplitude fail, 3 band fail, 4 time-out, 7:5 state   read only
=======  ========  ==========================================================================  =========

The state field of STATUS reads 0 idle, 1 bias wait, 2 amplitude search, 3 band search, 4 gain setting, 5 lock
wait, 6 locked and 7 failed. cal_fail is asserted in the failed state, with the cause in bits 2 to 4. The lock lost
bit is held until CTRL is written.

5. Start-up
===========

Writing CTRL with enable set starts the sequence below. Every step runs on the reference clock. With LOCKCFG at
reset, lock is asserted after 64 reference cycles in a row inside the lock window and dropped after four late
cycles in a row, which starts a recalibration. A lock wait of 1000 cycles without lock asserts cal_fail with the
time-out bit.

The band and tail codes are found once, at enable or at a recalibration, and are held while the loop is locked. They
do not follow temperature. Codes found at −40 °C do not reach 3.2 GHz at 125 °C at the typical, slow and fast
corners, and codes found at 125 °C do not reach it at −40 °C at the slow and fast corners. These cases come from
one-off runs of the schematic oscillator as placed in pll_core, with the codes found at one end of the range held at
the other and vctrl driven across the pump's working range. No bench of the project repeats them, and CI does not
run them. A temperature change after calibration can therefore drop lock, and the outputs are off frequency until
the recalibration that follows has locked again. A system that must keep its clock writes the recalibrate strobe of
CTRL at a time when it can stand that interruption.

Force applies the override codes, releases the filter preset and closes the loop. The pump is still enabled only
after the bias age, on every start path, and the calibration changes the band and pump codes only while the pump
is held. Under force, a BAND or PUMP write takes effect at once.

The table gives each step with the time at which the slowest starting phase of the logic bench's cold start entered
it. That bench closes the RTL's loops around a behavioural plant of the nominal corner. The lock time at each
corner, with the logic around the plant measured on that corner's cells, is row lock_time of section 6.

.. insert start-up
   Bias wait          Bias on, filter preset at vdd/2, prebias holds the pump's matching loop at its diode.
   Amplitude search   Binary search of the tail code at band 16 against the amplitude comparator.
   Band search        Five trials of 64-cycle counts of the 400 MHz tap, then 128-cycle counts of the band and its neighbour.
   Gain setting       Counts at the 5/12 and 7/12 filter taps give the oscillator gain and the pump code.
   Lock wait          Preset released, pump enabled once the bias age has passed, lock count running.
   Locked             Lock asserted.

6. Specification and results
============================

Every row of the specification is judged by signoff on each sign-off run. The runs that the figures below come from
are listed first.

.. insert runs

The source column names what was simulated. Model figures come from the phase-domain loop fitted to the cells of
that corner, or from a loop with a behavioural oscillator and dividers (the settle rows). Schematic figures come from
the cells' schematics with their estimated wire loads. Extracted div2 figures come from benches that hold the drawn
divider, simulated from its extracted layout beside the other cells' schematics. RTL figures come from the logic's
own benches. The worst figure is the one nearest its limit, or furthest past it, over every corner, mismatch sample
and condition of the row. Stretch rows are printed and gate nothing, and rows of the project's own hold the
circuit to what the specification's rows take for granted.

.. insert specification

7. Loop and jitter
==================

The model bench measures on the cells of each corner the pump current at the lock voltage, the filter, the
oscillator's control load and the whole chain's gain, and fits the phase-domain loop to them. Its figures are given
below.

.. insert model
   band_code          Band code
   tail_code          Tail code
   pump_code          Pump code
   icp_ua             Pump current (µA)
   kvco_mhz_v         Oscillator gain at lock (MHz/V)
   r1_ohm             R1 (Ω)
   c1_pf              C1 (pF)
   c2_pf              C2 (pF)
   control_load_pf    Control input load (pF)
   bandwidth_mhz      Bandwidth, −3 dB (MHz)
   peaking_db         Peaking (dB)
   phase_margin_deg   Phase margin (°)

The jitter from 10 kHz to 50 MHz is an estimate from simulated sensitivities and device noise, taken through the
measured loop, because ngspice has no periodic noise analysis and its devices are silent in transient. The budget
bench gives it by source below.

.. insert budget
   reference_ps       Reference, assumed crystal
   pfd_pump_ps        PFD and pump
   filter_ps          Loop filter resistors
   oscillator_ps      Oscillator
   dividers_ps        Dividers and buffers
   total_ps           Total, root sum square

8. Power
========

Power is specified for the analog blocks in lock at the typical corner, and only the whole transistor loop
measures it. No bench splits the power by block yet. The power rows are given below, each with its figure where a
run measured it and otherwise the reason that it is pending.

.. insert rows
   power
   power_stretch
   power_logic

9. Area
=======

Only the divider div2 is drawn, and no layout of the whole IP exists yet, so the area is an estimate of the
model bench, a stretch row that is reported.

.. insert rows
   area

.. insert text
   The estimate multiplies each device's drawn area by {layout_factor} for spacing, guard rings and wiring,
   takes a {coil_um} µm square for the coil, and places the kit cells and alrix_ctrl's cells at {utilisation} %
   utilisation. The parts are given below.

.. insert model
   area_devices_mm2   Devices (mm²)
   area_coil_mm2      Coil (mm²)
   area_cells_mm2     Kit and logic cells (mm²)
   area_mm2           Total (mm²)

10. Plots
=========

Each plot names the run that drew it in its own caption.

.. figure:: plots/tuning.png

   Tuning curves of every band and the oscillator gain at tt, ss and ff (schematic, ``make plots``).

.. figure:: plots/lock.png

   Phase-step response of the loop against the model (``make plots`` from a loop or settle run).

.. figure:: plots/phase_noise.png

   Phase noise at the 3.2 GHz output by source, and the jitter by source and corner (model, ``make budget``).

.. figure:: plots/layout.png

   Layout of the divider div2 (``make layout``).

11. Pending
===========

A row that is not met yet, and every cell, bench or fault not built yet, is listed on the pending list with its
reason. The list at the time of generation is given below.

.. insert pending

12. Assumptions
===============

.. insert text
   The reference is taken as a 100 MHz crystal oscillator of {at_10k} dBc/Hz at 10 kHz, falling at 20 dB a decade
   onto a floor of {floor} dBc/Hz. Its noise enters the jitter estimate through the loop.

The schematic cells carry junction areas and wire-load capacitors estimated net by net, each with its basis
written beside it in the schematic. The drawn divider's extracted capacitance per net is the measure for those
estimates, and an estimate scaled from it, for a route of like length and fan-out, names the divider's net and the
factor. Until a cell is drawn, its figures depend on these estimates. The coil is a pi model with Q 10, kept
outside every cell, because the kit has no inductor model.
