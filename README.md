# Alrix

Alrix is a 3.2 GHz integer-N charge-pump PLL on IHP SG13G2, the general clock generator of a system on chip. A
100 MHz reference is multiplied by 32. The LC oscillator gives the 3.2 GHz output, a CML divide-by-2 the 1.6 GHz
output, and a TSPC divide-by-16 the feedback clock. It runs from 1.2 V ±5 % between −40 °C and 125 °C. Every
circuit is a first cut on schematics, and the control logic calibrates the oscillator and the loop from a cold
reset.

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
logic`, behavioural plant of the nominal corner, @@LOGICRUN@@).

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
| `make check`            | netlists, co-simulation library, logic checks and logic bench, pytest, `signoff run` on each configuration, and the pending list |
| `make vco`, `make pn`, `make settle`, `make pump`, `make cycles`, `make cp_enable` | one bench at `CORNER` (default tt) |
| `make model`            | the model bench at `CORNER`, then its comparison with the settle run's phase-step response |
| `make budget`           | the jitter budget by source at tt, ss and ff and doc/plots/phase_noise.png            |
| `make logic-bench`      | builds the Verilator logic bench (`python3 -m alrix.bench logic` runs it)             |
| `make loop`, `make cp_start` | the whole transistor loop and the pump's start, outside CI (benches/long.toml)   |
| `make plots`            | the tuning sweeps at tt, ss and ff and doc/plots/tuning.png, and doc/plots/lock.png from the loop run in `LOCK_RUN` |
| `make sizing`           | regenerates doc/sizing.rst from sg13_lv_nmos sweeps at tt, ss and ff                  |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason. That list also holds every cell, bench and fault not built yet, and
`make check` prints it.

The flow needs ngspice with its XSPICE d_cosim model and `ngspice vlnggen`, Verilator, Icarus Verilog, Yosys with
read_slang, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest
(requirements.txt). The two-command set-up was tried on a fresh clone in a new virtual environment with none of
those packages: `make test` installed them and passed.

## 3. Results

@@RESULTS@@

## 4. Documents

| File                    | Contents                                                      |
|-------------------------|---------------------------------------------------------------|
| doc/design_review.rst   | the faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst    | each design failure met so far, with its cause and fix        |
| doc/crossings.rst       | every block's shortest bench at the crossings of the ranges   |
| doc/sizing.rst          | specific current and slope factor of sg13_lv_nmos at tt, ss and ff (generated) |
| doc/attempts/           | recorded attempts at rows not met                             |
