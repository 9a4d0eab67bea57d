# Alrix

Alrix is a 3.2 GHz integer-N charge-pump PLL on IHP SG13G2, the general clock generator of a system on chip. A
100 MHz reference is multiplied by 32. The LC oscillator gives the 3.2 GHz output, a CML divide-by-2 the 1.6 GHz
output, and a TSPC divide-by-16 the feedback clock. It runs from 1.2 V ±5 % between −40 °C and 125 °C. Every
circuit is a first cut. The CML divide-by-2 is drawn and simulated from its extracted layout, the other blocks from
their schematics, and the control logic calibrates the oscillator and the loop from a cold reset.

## 1. Design

### 1.1 Block diagram

The analog blocks are xschem leaf cells, the levels above them hand-written SPICE (spice/vco.spice,
spice/pll.spice), and the control logic alrix_ctrl is synthesisable SystemVerilog.

```
 ref_in ─► ref_buf ─► pfd ═up/dn═► cp ─► loop_filter ─vctrl─► vco: coil, vco_core, band_bank,
                       ▲   ║                  ▲ preset, taps          tail_dac, amp_det  ◄── ic_bias
                       │   ╚═► lock_window ─late─► alrix_ctrl          │
                       │                           ▲ tap400, tap800    ├─► c2c ─► out_3g2
          fb ◄─ tspc_div16 ◄─ c2c ◄─ div2 ◄──────────────────────────┘
                               └─► out_1g6
```

alrix_ctrl runs on the reference clock. It holds the register block, trims the tail current against the amplitude
comparator, searches the band, sets the pump code from the measured oscillator gain, counts the lock window's
verdict and drives the filter preset and the pump enable. The oscillator pair and tail are sized by inversion
coefficient in moderate inversion (doc/sizing.rst), and ic_bias holds a replica of the core transistor so that the
tail current follows the specific current over process and temperature. The tail bias reaches the tail DAC through
a 4 kHz rppd and cap_cmim filter, which is bypassed for the first 0.5 to 0.8 µs after enable.

The loop filter is R1 9.39 kΩ with C1 199.8 pF, C2 3.0 pF, and R3 3.0 kΩ into the oscillator's control input
(5.2 to 6.1 pF with its 5 pF ripple capacitor). All are rppd and cap_cmim. Its preset holds every node at vdd/2, or
at 5/12 or 7/12 of vdd (vdd/2 ∓ 0.1 V at 1.2 V) for the gain counts.

### 1.2 Registers

The register block is written and read on the reference clock. Its map is given below.

| Address | Register | Bits                                                                 | Reset |
|---------|----------|----------------------------------------------------------------------|-------|
| 0x0     | CTRL     | 0 enable, 1 recalibrate (strobe), 2 force, 3 pump enable             | 0x08  |
| 0x1     | BAND     | 4:0 band override, read back as the band in use                      | 16    |
| 0x2     | AMP      | 4:0 tail code override, read back as the code in use                 | 16    |
| 0x3     | PUMP     | 2:0 pump code override (25 µA a step from 25 µA), read back in use   | 3     |
| 0x4     | LOCKCFG  | 5:0 lock count less one, 7:6 late cycles that drop lock              | 0xFF  |
| 0x5     | BIASCFG  | 7:0 bias age before the pump is enabled, in steps of 4 reference cycles | 75 (300 cycles) |
| 0x8     | STATUS   | 0 lock, 1 lock lost, 2 amplitude fail, 3 band fail, 4 time-out, 7:5 state | read only |

The state field of STATUS reads 0 idle, 1 bias wait, 2 amplitude search, 3 band search, 4 gain setting, 5 lock
wait, 6 locked and 7 failed. cal_fail is asserted in the failed state, with the cause in bits 2 to 4.

### 1.3 Start-up

Writing CTRL with enable set starts the sequence below. Each step runs on the reference clock, and the times are
the entry times of the slowest of 32 starting phases in the logic bench's cold start (`python3 -m alrix.bench
logic`, behavioural plant of the nominal corner, CI run of 234adaa).

| Step            | What happens                                                                  | Entered (µs) |
|-----------------|-------------------------------------------------------------------------------|--------------|
| Bias wait       | bias on, filter preset at vdd/2, prebias holds the pump's servo at its diode   | 0.03         |
| Amplitude search| binary search of the tail code at band 16 against the comparator (cal_fail at either end unchanged) | 1.03 |
| Band search     | five trials of 64-cycle counts of the 400 MHz tap, then 128-cycle counts of the band and its neighbour | 1.85 |
| Gain setting    | counts at the 5/12 and 7/12 taps give the gain and the pump code for 1.0 MHz   | 6.95         |
| Lock wait       | preset released, pump enabled once the bias age (3 µs) has passed, lock count  | 11.01        |
| Locked          | 64 reference cycles in a row inside the lock window                           | 17.58        |

Every count window also reads the first two stages of the ÷16 at its edges, so a count resolves 1.56 MHz at the
oscillator. With LOCKCFG at reset, lock is dropped after four late cycles in a row, and that loss starts a
recalibration. A lock wait of
1000 cycles without lock asserts cal_fail with the time-out bit.

Force applies the override codes, releases the filter preset and closes the loop, but the pump is still enabled only
after the bias age, on every start path. A bench that presets the pump's slow nodes can shorten the age through
BIASCFG. For the first quarter of the age the logic's prebias output holds the pump's matching loop at its diode, so
that the pump is ready well inside the age. While cp_en is low the pump's units stay biased and the PFD is held in
reset, and cp_en changes on the falling reference edge, so the detector leaves reset mid-cycle. The calibration
changes the band and pump codes only while the pump is held; under force, a BAND or PUMP write takes effect at once,
with the pump enabled, which is the step that row code_step measures in lock.

## 2. Use

The project needs the `signoff` command, which judges every row of the specification. The test command is
`make check`. On a fresh clone, `make check` is all that is needed: every target that runs Python first installs
requirements.txt into the python3 on the path, once, behind the stamp build/python-packages.stamp.

| Command                 | What it does                                                                          |
|-------------------------|---------------------------------------------------------------------------------------|
| `make check`            | netlists, divider layout, co-simulation library, logic checks and logic bench, pytest, `signoff run` on each configuration, and the pending list |
| `make vco`, `make pn`, `make settle`, `make pump`, `make cycles`, `make cp_enable` | one bench at `CORNER` (default tt) |
| `make model`            | the model bench at `CORNER`, then its comparison with the settle run's phase-step response |
| `make budget`           | the jitter budget by source at tt, ss and ff and doc/plots/phase_noise.png            |
| `make layout`           | draws div2 in Magic, extracts it (capacitance only) and draws doc/plots/layout.png     |
| `make logic-bench`      | builds the Verilator logic bench (`python3 -m alrix.bench logic` runs it)             |
| `make loop`, `make cp_start` | the whole transistor loop and the pump's start, outside CI (benches/long.toml)   |
| `make plots`            | the tuning sweeps at tt, ss and ff and doc/plots/tuning.png, and doc/plots/lock.png from the loop run in `LOCK_RUN` |
| `make sizing`           | regenerates doc/sizing.rst from sg13_lv_nmos sweeps at tt, ss and ff                  |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason. That list also holds every cell, bench and fault not built yet, and
`make check` prints it.

The flow needs ngspice with its XSPICE d_cosim model and `ngspice vlnggen`, Verilator, Icarus Verilog, Yosys with
read_slang, xschem, Magic, netgen, the KLayout Python module of `$PYTHON_EXE` (default /opt/eda/bin/python3) and
the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest
(requirements.txt). The two-command set-up was tried on a fresh clone of 255a5bf in a new virtual environment with
none of those packages: `make test` installed them and gave 185 passed. The CI run of section 3 ran `.ci/run`, which installs
requirements.txt itself before `make check`, in another new virtual environment.

## 3. Results

The latest CI rehearsal, `.ci/run` on a clean clone of 5c4120c with an empty HOME, passed (SIGNOFF OPEN for
alrix.toml) in 73.96 minutes of wall time and 481.9 CPU minutes of user time on 8 cores, as `time .ci/run` reported
them, against 78.1 minutes and 500.4 CPU minutes for fac29be and 106.1 and 770 for 7dd40b8. The CPU is within the
plan's budget of 500 minutes; the wall time is not within its 65 minutes, and after three recorded attempts
ci_wall_time stays on the pending list with 73.96 minutes as its best figure. Design note 12.16 gives the split of
that run's wall time and the bench CPU that was read from it (cycles 2631, 2364 and 2470 CPU s, settle 1213, 1221
and 1256, vco 931, 793 and 870, model 468, 389 and 444 at tt, ss and ff, and budget 848 and 824 at tt and ss); the
machine restarted before the rest was read. The table gives each bench's CPU at each corner in the run of fac29be,
as each bench counts its own simulations (ngspice's elapsed time for cp_enable), and design note 12.10 gives the
split of its wall time.

| Bench (CI run of fac29be) | tt (CPU s) | ss (CPU s) | ff (CPU s) | Plan budget (CPU s) |
|---|---|---|---|---|
| cycles | 2309 | 2100 | 2484 | 1500 |
| settle | 1072 | 1046 | 1109 | 1500 |
| budget | 827 | 794 | 920 | 900 |
| vco | 751 | 684 | 849 | 600 |
| pn | | 588 | | 600 |
| model | 512 | 526 | 613 | 480 |
| pump, nominal | 210 | 196 | 227 | 240 |
| pump, 10 mismatch samples | 2305 | 2081 | 2282 | |
| cp_enable | 599 | 609 | 600 | 600 |

Its figures that the tables below do not yet carry include cycle_move 8.24, 0.88 and 8.49 % and settle agreement
4.89, 3.26 and 7.74 % (schematic cells with the extracted divider), and the model's jitter of 0.664, 0.664 and
0.803 ps (budget bench, an estimate from simulated sensitivities and device noise) at tt, ss and ff, and every
planted fault was caught, fault_loop_filter on bandwidth. The tables below still give the earlier runs that they
name.

Each figure names the run that made it, and the model's figures are labelled model. Sections 3.1, 3.2 and 3.4 to
3.6 come from one CI run of `.ci/run` on a clean clone of 234adaa, before the divider was drawn, so every figure
there comes from the schematics with estimated wire loads and junction areas. That run took 88.2 minutes of wall
time on 8 cores with no other run on the machine and 37907 CPU seconds in all. Section 3.3 gives the drawn divider's
figures from the CI run of `.ci/run` on a clean clone of c5b6122, which simulated the extracted divider in every
bench that holds it. It passed (SIGNOFF OPEN for alrix.toml, SIGNOFF PASS for div2.toml) after 110.2 minutes of
wall time, over the 100 minutes that CI must keep to (design note 12.2). The figures of the two runs agree closely,
for example the vco bench's coverage at tt (2.883 to 3.595 GHz against 2.882 to 3.593) and the model's jitter
(0.667, 0.660 and 0.805 ps against 0.673, 0.666 and 0.795 ps at tt, ss and ff). The CPU figures are each bench's own count of its simulations' CPU in that run, or
ngspice's elapsed time where a deck runs alone on a core.

### 3.1 Oscillator

The vco bench calibrates the tail code against the transistor amplitude comparator and then sweeps every band over
the control window (`make vco CORNER=x`).

| Figure (vco bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest covered frequency (GHz) | 2.882 | 2.793 | 2.955 | at most 3.12 |
| Highest covered frequency (GHz) | 3.593 | 3.514 | 3.649 | at least 3.28 |
| Least overlap of adjacent bands (MHz) | 50.3 | 42.2 | 61.8 | at least 1 |
| Calibrated tail code | 14 | 15 | 14 |  |
| Codes from the nearer end | 14 | 15 | 14 | at least 4 |
| Swing at band 16, differential peak (mV) | 831 | 760 | 873 |  |
| Oscillator, bias and divider current (mA) | 9.66 | 10.83 | 9.02 |  |
| Bench CPU (s) | 671 | 598 | 721 |  |

The phase noise at 1 MHz is estimated at ss after amplitude calibration from each device's impulse sensitivity and
its .noise, with the bias and tail devices' baseband noise taken through the measured pushing
(-13.9 MHz/mA). ngspice's devices are silent in transient, so it is an estimate
from simulated sensitivities and device noise, not a simulated spectrum.

| Source at ss (pn bench) | dBc/Hz at 1 MHz |
|---|---|
| Whole oscillator (row phase_noise, at most −106) | -111.8 |
| Tail DAC | -114.5 |
| ic_bias | -118.5 |
| Varactor bias | -120.8 |
| Coil | -124.1 |
| Core pair | -125.1 |
| Band bank | -133.7 |
| Loads | -140.9 |
| Varactors | -143.4 |
| At 100 kHz and 10 MHz | -82.8 and -134.3 |
| Bench CPU (s) | 597 |

### 3.2 Block benches

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Amplitude comparator trip, differential peak (mV) | 796 | 740 | 856 | 700 to 900 |
| Lock window, ref leading (ps) | 58.1 | 64.2 | 51.9 | 25 to 85 |
| Lock window, ref lagging (ps) | 55.1 | 64.4 | 50.8 | 25 to 85 |
| Filter preset error 1 µs after the opposite rails (mV) | 0.29 | 0.32 | 0.12 | at most 10 |
| Filter tap error 0.3 µs after a change (mV) | 0.34 | 0.94 | 0.28 | at most 2 |
| Filter impedance at 1 MHz (kΩ, own row) | 7.92 | 8.40 | 7.38 | 6 to 11 |
| Reference spur, nominal (dBc) | -101.8 | -102.3 | -101.4 | at most −42 |
| Reference spur, worst of 10 mismatch samples (dBc) | -95.3 | -93.7 | -97.2 | at most −42 |
| Static offset, nominal, worst of three levels (ps, stretch) | 12.35 | 8.87 | 6.04 | at most 10 |
| Static offset, worst of 10 mismatch samples (ps) | 25.4 | 40.4 | 16.6 | |
| Window with the pump as load, ref leading and lagging (ps) | 57.1, 55.1 | 63.1, 63.0 | 50.6, 49.4 | |
| Window margin over the offset, least of 10 samples (ps, own row) | 35.8 | 26.6 | 35.8 | at least 10 |
| Pump current at the lock voltage (µA) | 98.3 | 108.4 | 95.0 |  |
| Pump bench CPU, nominal run (s) | 285 | 282 | 280 |  |
| vctrl step at pump enable (mV, own row) | 0.0023 | 0.0092 | 0.0019 | at most 1 |
| vctrl step after a code step 3 to 4 or 4 to 3 (mV, own row) | 0.82 | 0.97 | 0.87 | at most 1 |
| cp_enable run time (s) | 1092 | 1067 | 1109 |  |

The pump bench ran at tt, ss and ff with ten mismatch samples each, 10232 CPU s in all. The static offset
is a stretch row of the specification: it is printed and gates nothing, and it is missed at tt. Over the mismatch
samples the offset reaches 40.4 ps, and the own row window_margin holds the lock
window, measured again in each sample with the pump's gates as the detector's load, at least 10 ps beyond it.

### 3.3 Divider layout

The divider div2 is the one drawn block. layout/div2.tcl draws it in Magic, with the kit's generators for the rppd
and cap_cmim units and transistor rows of its own. Master and slave are the same latch drawing side by side. Each
data and latch pair is one row of sixteen 2 µm fingers around a shared source, interdigitated ABBA ABBA ABBA ABBA,
so that both halves have their centroid at the row's centre. The clock pairs are ABBA rows of four fingers, and
each tail is twelve 4 µm fingers. Drains and sources rise in Metal1 to Metal2 tracks above their row and gates drop
to tracks below. Metal3 spines join the rows of a latch, and Metal4 bridges join the latches. Below the latches sit
the eight rppd units of the clock bias and vcm divider with the mirror reference, and under them the coupling and
vcm capacitors, each top plate reaching its spine through a TopMetal1 tab.

![div2 layout](doc/plots/layout.png)

`make layout` writes build/layout/div2.gds and adds the EXTBlock layer that Magic leaves off the rppd units
(layout/extblock.py). It then reads the GDS back into Magic for a capacitance-only extraction (layout/extract.tcl)
and merges the extracted fingers into one device each (alrix/fingers.py, 98 fingers into 15 transistors), which
keeps the benches' cost at the schematic's (design note 13.7). signoff/div2.toml checks that netlist against the
schematic and runs the row divide_range on it. Every bench of signoff/alrix.toml that holds div2 simulates the same
netlist in place of the schematic, which has lost its estimated wire loads.

The table gives the drawn divider's figures beside the schematic's. The extracted and check figures come from the CI
run of c5b6122. The schematic's divide_range figures come from `signoff sim` of benches/div2_range.sp on the
present schematic, whose netlist holds no wire loads (runs build/scratch/tt, ss and ff, 149, 119 and 140 CPU s); its duty figures are those of the CI run of 234adaa, with the
wire-load estimates of that time.

| Figure | Schematic tt | ss | ff | Extracted tt | ss | ff | Limit |
|---|---|---|---|---|---|---|---|
| Highest tank frequency halved exactly (GHz, row divide_range) | 7.675 | 6.825 | at least 8 | 5.35 | 4.6 | 5.7 | at least 3.6 |
| 1.6 GHz duty cycle, nominal (%) | 49.86 | 50.01 | 50.05 | 49.96 | 50.20 | 50.09 | 47 to 53 |
| 1.6 GHz duty cycle, mean ±3σ of 30 samples (%) | 49.07 – 50.85 | – | – | 49.15 – 50.96 | – | – | 47 to 53 |
| The same at ss and −40 °C (row duty_cold, %) | – | 48.21 – 51.89 | – | – | 48.07 – 51.33 | – | 47 to 53 |
| Wiring capacitance on mp, mn, outp, outn (fF) | 3 each | | | 28.0, 31.3, 29.0, 23.9 | | | |
| Wiring capacitance on ckp, ckn (fF) | 2 each | | | 11.8, 10.1 | | | |

The check found zero errors in the kit's KLayout DRC deck (antenna and density rules are not run on this cell),
an LVS match by netgen, 2894.7 µm² of area and 176.7 fF of extracted wiring capacitance in all. The extracted
divider halves up to 4.6 GHz at ss, against 6.8 GHz on its schematic. Its wiring on each latch output is 24 to 31
fF against the 3 fF estimated, the largest difference between the two netlists. The two planted faults that come with the
drawn divider were caught: fault_divider_layout, a copy of the script without the load resistors' lower vias, by
LVS, and fault_output_buffer, a copy of the c2c cell with its output driver's two widths exchanged, by the duty
row.

### 3.4 Loop model and jitter budget

The model bench measures on the cells at each corner the pump current at the lock voltage, the filter by .ac on
loop_filter, the varactor load and the whole chain's gain, fits the phase-domain loop to them and runs the logic
bench on that corner's plant for the lock time (`make model CORNER=x`). The budget bench measures the same loop
again and every noise source on the corner's cells, and takes each through the loop's transfer functions for the
jitter from 10 kHz to 50 MHz (`make budget`). Every figure in this table is a model figure, made from schematic
measurements. The jitter is an estimate from simulated sensitivities and device noise.

| Figure (model bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, tail and pump code | 14, 14, 3 | 11, 15, 3 | 18, 14, 3 |  |
| Pump current (µA) | 97.9 | 108.7 | 94.9 |  |
| Gain at lock (MHz/V) | 150.0 | 145.4 | 150.6 |  |
| R1 (kΩ), C1 (pF), C2 (pF) | 9.39, 200, 3.03 | 10.54, 220, 3.34 | 8.39, 180, 2.73 | |
| Control load (pF) | 5.66 | 6.09 | 5.16 |  |
| Bandwidth, −3 dB (MHz) | 1.005 | 1.191 | 0.864 | 0.6 to 1.8 |
| Peaking (dB) | 0.98 | 0.90 | 1.22 | at most 2 |
| Phase margin (°) | 61.6 | 56.7 | 64.0 |  |
| Cold start to lock, logic bench on the corner's plant (µs) | 16.89 | 17.86 | 16.23 | at most 20 |
| Jitter, 10 kHz to 50 MHz (ps) | 0.673 | 0.666 | 0.795 | at most 1.5 |
| of which oscillator (ps) | 0.582 | 0.445 | 0.754 |  |
| of which PFD and pump (ps) | 0.259 | 0.397 | 0.183 |  |
| of which filter resistors (ps) | 0.165 | 0.179 | 0.148 |  |
| of which dividers and buffers (ps) | 0.142 | 0.234 | 0.089 |  |
| of which reference, assumed crystal at −150 dBc/Hz at 10 kHz onto −160 dBc/Hz (ps) | 0.026 | 0.028 | 0.025 |  |
| Area estimate (mm², stretch) | 0.535 | 0.535 | 0.535 |  |
| Bench CPU (s), of it the budget | 1127, 477 | 1037, 452 | 1175, 487 |  |

### 3.5 Settling and ten-cycle benches

The settling bench (`make settle`) runs the loop with a behavioural oscillator and dividers fitted to the corner's
whole-chain tuning, and the PFD, lock window, pump, filter and logic as transistors, co-simulated at xtrtol=7. The
behavioural oscillator is held at 100 MHz until the pump is enabled. The band and pump code are chosen by the
bench's Python from whole-chain runs, as the logic's band search and gain setting would choose them, and not by the
logic itself. The bench trims the filter's start voltage by short probe runs, starts the pump's matching and
dummy-branch loops and ic_bias at their operating point at the lock voltage, and releases the pump after a bias age
of 128 reference cycles (BIASCFG = 32) with a phase step of about 250 ps. Design note 9.22 gives the runs that show
the preset state reached within 0.2 mV by then at tt, ss and ff.

The model that the agreement row compares with takes the pump current, the filter from the .ac fit of loop_filter
and the control-input load from the control-load run, each measured at that corner, and the behavioural
oscillator's control input carries the same measured load, so the agreement row sees the filter and the load. The
oscillator's gain there is the tuning fit's, in the model and in the behavioural oscillator alike, so it is seen only
by agreement_tt on the whole transistor loop.

| Figure (settle bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, lock voltage (V) | 14, 0.554 | 11, 0.635 | 18, 0.630 | |
| Gain at lock (MHz/V) | 148.6 | 153.0 | 150.7 |  |
| Pump code and current (µA) | 3, 98.0 | 3, 108.8 | 3, 95.0 | |
| Frequency error after the last probe (MHz) | +0.151 | -0.060 | +0.056 | trim target under 0.2 |
| Frequency error at release (MHz) | +0.136 | -0.066 | +0.038 |  |
| Phase step at release (ps) | 242.9 | 249.8 | 248.6 | at least 200 |
| Hold error, last 20 cycles (ps) | 1.51 | 0.56 | 0.19 | at most 10 |
| Lock flag at the end | 1 | 1 | 1 | 1 |
| Agreement with the model (%) | 9.72 | 2.15 | 8.86 | at most 20 |
| Closed run CPU (s) | 1047 | 1015 | 1051 |  |
| Bench CPU, probes included (s) | 1877 | 1976 | 1873 |  |

In the CI run of bc29b8a, at trtol=1, the settle bench took 2254, 2328 and 2517 CPU s at tt, ss and ff.

The ten-cycle bench (`make cycles`) runs every analog block as transistors with fixed codes. A 30 ns probe of the
whole chain, its pump held off, sets the filter preset and measures ref_buf's delay. The reference is laid on the
fb edges that the probe gives for the moved preset and runs at 100 MHz from the first edge after the start, the
pump is enabled, and a 150 ps lag or lead is applied for ten reference cycles, each judged against a run with no
error, which also checks the preset (the chain's mean frequency over the ten cycles within 3 MHz). The own row
cycle_move holds the lag's and the lead's fb edge moves within 30 % of the model's move for the detector errors
that each run saw, on the loop measured at that corner and preset.

The table gives the ten-cycle bench's figures from the CI rehearsal of fac29be, on the schematic cells with the
extracted divider.

| Figure (cycles bench, CI run of fac29be) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Chain error over the run with no error (MHz) | -0.696 | -0.794 | -1.591 | within 3 |
| ref_buf delay from the probe (ps) | 208.8 | 263.3 | 172.6 | |
| Lag move, model (ps) | -22.24, -24.17 | -23.61, -23.55 | -23.15, -24.55 | |
| Lead move, model (ps) | +22.12, +24.11 | +23.68, +23.47 | +22.45, +24.53 | |
| cycle_move (%) | 8.24 | 0.88 | 8.49 | at most 30 |
| Count error over the feedback periods | 0 | 0 | 0 | 0 |
| Correction of the right sign | 1 | 1 | 1 | 1 |
| Bench CPU (s) | 2309 | 2100 | 2484 |  |

### 3.6 Logic

The logic bench (Verilator, `python3 -m alrix.bench logic`) closes the RTL's loops around a behavioural plant of the
nominal corner and checks every step itself: 12 scenarios, 1552 checks,
0 failures, cal_fail raised where the calibration cannot reach its target, and a cold start
locked in 17.57 µs at worst over its starting phases. The Icarus reset test checked
1160 output bits, 0
unknown. The planted faults fault_band_search and fault_loop_filter were caught.

### 3.7 Outside CI

The tuning curves below are drawn by `make plots` from 12 ns tone runs at six control voltages in every band at tt,
ss and ff (schematic, build/plots/sweep_tt, sweep_ss and sweep_ff, on e708f7f), before ic_bias's tail filter and the
present tail DAC; the vco bench's figures above are on the present cells.

![Tuning curves and gain at tt, ss and ff](doc/plots/tuning.png)

The phase noise by source at tt and the jitter by source at tt, ss and ff below are drawn by `make budget` (the
budget bench of benches/budget.toml, runs build/budget/tt, ss and ff on 234adaa, whose tree differed only by these
README edits; 1034, 879 and 1002 CPU s). They give 0.675, 0.662 and 0.791 ps at tt, ss and ff, beside the model
bench's 0.673, 0.666 and 0.795 ps in CI. They are model figures from schematic measurements, estimates from
simulated sensitivities and device noise.

![Phase noise and jitter by source](doc/plots/phase_noise.png)

The pump's start after bias enable is an own row of benches/long.toml, kept outside CI for its cost (about 21 CPU
minutes a corner). In its deck a source holds the pump's output at the control voltage. On the cells of 88df7dd
(`make cp_start`, runs lead-cp_start-tt, -ss and -ff) the charge came within 2 % of settled 0.74 µs after enable at
tt, 1.22 µs at ss and 0.75 µs at ff, against at most 3 µs.

The whole transistor loop (`make loop`, benches/long.toml) still runs outside CI, and its rows stay on the pending
list until the whole specification is built. The three recorded attempts (doc/attempts/) measured the loop deck's
cost: 5.5 CPU s a simulated ns at trtol=1 against 3.65 with xtrtol=7, measured side by side at tt. The only closed
run so far, attempt 2, ran on the cells of that time, before the pump's and the lock window's last changes. It drew
10.24 mW at tt, started from an 892 ps step instead of 250 ps and did not lock within 1.1 µs; doc/plots/lock.png
shows its phase error against the model.

Every block's shortest bench also ran once at four crossings of the specification's ranges (ss at −40 °C, ff at
125 °C and 1.14 V, ss with best-case passives, ff with worst-case ones), outside CI; Alrix block benches at the
range crossings gives every figure with its run. Two cases stay open on the pending list: the filter's tap error at ss and −40 °C, 7.34 mV 0.3 µs
after a change against 2 mV (1.11 mV after the logic's 0.48 µs wait), and the pump's code step at ff_hot and
ss_bcs, 1.09 and 1.25 mV against 1 mV. The settle bench on the tt mismatch sample of least window margin stopped in
its start trim before the trim was mended, so lock under mismatch is not yet shown.

Rows not met, and every cell, fault and row not built yet, are listed in signoff/pending, which `make check`
prints. The logic's OpenROAD flow and the total power remain.

## 4. Documents

| File                    | Contents                                                      |
|-------------------------|---------------------------------------------------------------|
| doc/design_review.rst   | the faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst    | each design failure met so far, with its cause and fix        |
| doc/crossings.rst       | every block's shortest bench at the crossings of the ranges   |
| doc/sizing.rst          | specific current and slope factor of sg13_lv_nmos at tt, ss and ff (generated) |
| doc/attempts/           | recorded attempts at rows not met                             |
| doc/plots/layout.png    | the divider's layout, drawn by `make layout`                  |
