# Alrix

Alrix is a 3.2 GHz integer-N charge-pump PLL on IHP SG13G2, the general clock generator of a system on chip. A
100 MHz reference is multiplied by 32. The LC oscillator gives the 3.2 GHz output, a CML divide-by-2 the 1.6 GHz
output, and a TSPC divide-by-16 the feedback clock. It runs from 1.2 V ±5 % between −40 °C and 125 °C, and every
circuit is a first cut on schematics.

## 1. Block diagram

The analog blocks are xschem leaf cells, the levels above them hand-written SPICE (spice/vco.spice,
spice/pll.spice), and the control logic alrix_ctrl is synthesisable SystemVerilog.

```
 ref_in ─► ref_buf ─► pfd ═up/dn═► cp ─► loop_filter ─vctrl─► vco: coil, vco_core, band_bank,
                       ▲   ║                                        tail_dac, amp_det  ◄── ic_bias
                       │   ╚═► lock_window ─late─► alrix_ctrl          │
                       │                                               ├─► c2c ─► out_3g2
          fb ◄─ tspc_div16 ◄─ c2c ◄─ div2 ◄──────────────────────────┘
                 │  tap400     └─► out_1g6
```

alrix_ctrl runs on the reference clock. It holds the register block, counts the lock window's verdict and sets the
band, tail and pump codes, the filter preset and the pump enable. The oscillator pair and tail are sized by inversion
coefficient in moderate inversion (doc/sizing.rst), and ic_bias holds a replica of the core transistor so that the
tail current follows the specific current over process and temperature.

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

Force applies the override codes, releases the filter preset and closes the loop, but the pump is still enabled only
after the bias age, on every start path. A bench that presets the pump's slow nodes can shorten the age through
BIASCFG. For the first quarter of the age the logic's prebias output holds the pump's matching loop at its diode, so
that the pump is ready well inside the age. While cp_en is low the pump's units stay biased and the PFD is held in
reset, and cp_en changes on the falling reference edge, so the detector leaves reset mid-cycle.

The loop filter is R1 9.39 kΩ with C1 199.8 pF, C2 3.0 pF, and R3 3.0 kΩ into the oscillator's control input
(5.2 to 6.1 pF with its 5 pF ripple capacitor). All are rppd and cap_cmim.

## 2. Use

The project needs the `signoff` command, which judges every row of the specification. The test command is
`make check`.

| Command                 | What it does                                                                          |
|-------------------------|---------------------------------------------------------------------------------------|
| `make loop`             | the closed loop with every analog block as transistors and the logic co-simulated, at the typical corner (`CORNER=ss` for another) |
| `make check`            | netlists, co-simulation library, logic checks, pytest, `signoff run` on each configuration, and the pending list |
| `make vco`, `make settle`, `make pump`, `make cycles`, `make cp_start`, `make cp_enable` | one bench at `CORNER` (default tt); cp_start runs outside CI |
| `make plots`            | the tuning sweeps at tt, ss and ff and doc/plots/tuning.png, and doc/plots/lock.png from the loop run in `LOCK_RUN` |
| `make sizing`           | regenerates doc/sizing.rst from sg13_lv_nmos sweeps at tt, ss and ff                  |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason. That list also holds every cell, bench and fault not built yet, and
`make check` prints it.

The flow needs ngspice with its XSPICE d_cosim model and `ngspice vlnggen`, Verilator, Icarus Verilog, Yosys with
read_slang, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest
(requirements.txt).

## 3. Results

Each figure names the run that made it. Every figure here comes from the schematic, with estimated wire loads and
junction areas. Nothing is drawn or extracted yet. Unless a row says otherwise, the figures come from one CI run of
`make check` on a clean clone of bc29b8a, which took 73.5 minutes of wall time on 8 cores with no other run on the
machine. The bench CPU rows are the CPU time of each bench's simulations in that run.

The oscillator figures below come from the vco bench, which calibrates the tail code against the transistor
amplitude comparator and then sweeps every band over the control window (`make vco CORNER=x`).

| Figure (vco bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Continuous coverage (GHz) | 2.882 – 3.596 | 2.793 – 3.514 | 2.954 – 3.655 | 3.12 – 3.28 |
| Least overlap of adjacent bands (MHz) | 52.4 | 42.5 | 65.9 | at least 1 |
| Calibrated tail code (codes from an end) | 15 (15) | 15 (15) | 16 (15) | at least 4 |
| Swing at band 16, differential peak (mV) | 823 | 762 | 856 |  |
| Oscillator, bias and divider current (mA) | 8.33 | 9.47 | 7.90 |  |
| Bench CPU (s) | 875 | 789 | 1001 |  |

The tuning curves below are drawn by `make plots` from 12 ns tone runs at six control voltages in every band at tt,
ss and ff (schematic, build/plots/sweep_tt, sweep_ss and sweep_ff). The sweeps ran on e708f7f with this revision's
pump and detector changes in the tree, which leave the oscillator cells unchanged. They took 3963, 3511 and 4126 CPU
seconds.

![Tuning curves and gain at tt, ss and ff](doc/plots/tuning.png)

The block benches give the figures below.

| Figure                                         | Value                                   | Run                    |
|------------------------------------------------|-----------------------------------------|------------------------|
| 1.6 GHz duty cycle, nominal                    | 49.37 % tt, 50.00 % ss, 49.49 % ff      | bench duty, earlier CI run of the same cells |
| 1.6 GHz duty cycle, 30 mismatch samples, ±3σ   | 47.82 – 50.99 % tt, 48.19 – 51.88 % ss, 48.27 – 50.77 % ff | bench duty, earlier CI run of the same cells |
| Lock window, fb leading and lagging            | 58.1 and 55.2 ps tt, 53.9 and 54.3 ps ss, 46.8 and 45.8 ps ff                                    | bench lock_window      |
| Amplitude comparator trip, differential peak   | 740 mV at ss                            | bench amp_det, earlier CI run |
| Filter preset error 1 µs after the opposite rails | 2.48 mV tt, 1.93 mV ss, 3.01 mV ff                                 | bench loop_filter      |
| Reference spur                                 | −96.2 dBc tt, −96.7 dBc ss, −94.2 dBc ff                                  | bench pump             |
| Reference spur, worst of 10 mismatch samples   | −88.8 dBc at tt (10 samples from −97.3 dBc)                                | bench pump             |
| Static phase offset at the lock voltage (stretch row) | 7.8 ps tt, 5.9 ps ss, 9.7 ps ff                         | bench pump             |
| Pump charge within 2 % after bias enable (own row, at most 3 µs) | 0.79 µs tt, 1.88 µs ss, 0.76 µs ff | bench cp_start, outside CI (bc29b8a's cells, run by signoff sim at ss and from the bench deck by hand at tt and ff) |
| vctrl step at pump enable (own row, at most 1 mV) | 1.17 mV tt, 0.36 mV ss, 1.42 mV ff                                | bench cp_enable        |
| Unknown output bits in and after reset         | 0 of 1080 checked                       | bench reset (Icarus)   |

The settling bench (`make settle`) runs the loop with a behavioural oscillator and dividers fitted to the corner's
whole-chain tuning, and the PFD, lock window, pump, filter and logic as transistors. It chooses the band and the
pump code as the logic will, trims the filter's start voltage by probe runs, and releases the pump 300 reference
cycles after the force write with a phase step of about 250 ps.

| Figure (settle bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, lock voltage (V) | 15, 0.661 | 11, 0.631 | 18, 0.599 |  |
| Gain at lock (MHz/V) | 151.5 | 153.4 | 151.7 |  |
| Pump code and current (µA) | 3, 99.1 | 3, 109.9 | 3, 95.1 |  |
| Model bandwidth (MHz) and peaking (dB) | 1.03, 0.96 | 1.24, 0.91 | 0.88, 1.20 | (model) |
| Frequency error at the start (MHz) | -0.090 | +0.006 | +0.007 | under 0.2 |
| Phase step at release (ps) | 251.5 | 245.5 | 251.3 |  |
| Hold error, last 20 cycles (ps) | 1.90 | 3.43 | 1.59 | at most 10 |
| Lock flag at the end | 1 | 1 | 1 | 1 |
| Agreement with the model (%) | 3.85 | 3.39 | 1.85 | at most 20 |
| Bench CPU (s) | 2254 | 2328 | 2517 |  |

The ten-cycle bench (`make cycles`) runs every analog block as transistors with fixed codes. It trims the filter
preset by the whole chain's frequency, aligns the reference to the open-loop fb edges, enables the pump and then
applies a 150 ps lag or lead for ten reference cycles. Each correction is judged against a run with no error.

| Figure (cycles bench) | tt | ss | ff | Limit |
|---|---|---|---|---|
| Frequency error at the start (MHz) | -0.164 | +0.039 | +0.083 | under 0.2 |
| Count error over 30 feedback periods | 0 | 0 | 0 | 0 |
| fb edge moves (ps): no-error run against the open loop, then lag and lead against it | 3.91, -22.57, 21.27 | 14.13, -24.35, 23.21 | -4.86, -23.66, 23.76 |  |
| Correction of the right sign | 1 | 1 | 1 | 1 |
| Bench CPU (s) | 3844 | 3580 | 4765 |  |

The whole transistor loop (`make loop`, benches/long.toml) still runs outside CI. Three recorded attempts
(doc/attempts/) show that at 6.25 ps steps the whole chain costs 9.2 CPU s a simulated nanosecond at tt, so the
bench cannot fit its 70 CPU minutes. The only closed run so far, attempt 2, drew 10.24 mW at tt, started from an
892 ps step instead of 250 ps and did not lock within 1.1 µs. doc/plots/lock.png shows that run's phase error
against the model. Attempt 3 placed the reference for 250 ps after a settled start, but its closed run was stopped
unfinished. These rows, with every other row not met yet, are listed in signoff/pending.

## 4. Documents

| File                    | Contents                                                      |
|-------------------------|---------------------------------------------------------------|
| doc/design_review.rst   | the faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst    | each design failure met so far, with its cause and fix        |
| doc/sizing.rst          | specific current and slope factor of sg13_lv_nmos at tt, ss and ff (generated) |
| doc/attempts/           | recorded attempts at rows not met                             |
