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

## 2. Use

The project needs the `signoff` command, which judges every row of the specification. The test command is
`make check`.

| Command                 | What it does                                                                          |
|-------------------------|---------------------------------------------------------------------------------------|
| `make loop`             | the closed loop with every analog block as transistors and the logic co-simulated, at the typical corner (`CORNER=ss` for another) |
| `make check`            | netlists, co-simulation library, logic checks, pytest, `signoff run` on each configuration, and the pending list |
| `make vco`, `make settle`, `make cycles`, `make pump` | one command bench at `CORNER` (default tt); all but vco run outside CI |
| `make sizing`           | regenerates doc/sizing.rst from sg13_lv_nmos sweeps at tt, ss and ff                  |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason. That list also holds every cell, bench and fault not built yet, and
`make check` prints it.

The flow needs ngspice with its XSPICE d_cosim model and `ngspice vlnggen`, Verilator, Icarus Verilog, Yosys with
read_slang, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest
(requirements.txt).

## 3. Results

Each figure names the run that made it. Every figure here comes from the schematic, with estimated wire loads and
junction areas. Nothing is drawn or extracted yet. The runs were made with `signoff sim` on this revision's netlists
unless the table says otherwise.

The oscillator figures below come from the vco bench, which calibrates the tail code against the transistor
amplitude comparator and then sweeps every band over the control window.

| Figure (vco bench)                       | tt            | ss            | ff            | Limit            |
|------------------------------------------|---------------|---------------|---------------|------------------|
| Continuous coverage (GHz)                | 2.862 – 3.557 | 2.774 – 3.479 | 2.930 – 3.604 | 3.12 – 3.28      |
| Least overlap of adjacent bands (MHz)    | 61.8          | 44.9          | 65.9          | at least 1       |
| Calibrated tail code (codes from an end) | 15 (15)       | 15 (15)       | 17 (14)       | at least 4       |
| Swing at band 16, differential peak (mV) | 806           | 751           | 861           |                  |
| Oscillator, bias and divider current (mA)| 8.3           | 9.3           | 8.0           |                  |

The tuning curves are in doc/plots/tuning.png, made by `python3 -m alrix.plots` from the three vco runs' logs.

The block benches give the figures below.

| Figure                                         | Value                                   | Run                    |
|------------------------------------------------|-----------------------------------------|------------------------|
| 1.6 GHz duty cycle, nominal                    | 49.37 % tt, 50.00 % ss, 49.49 % ff      | bench duty             |
| 1.6 GHz duty cycle, 30 mismatch samples, ±3σ   | 47.82 – 50.99 % tt, 48.19 – 51.88 % ss, 48.27 – 50.77 % ff | bench duty |
| Lock window, fb leading and lagging            | 59.6 and 55.4 ps at tt                  | bench lock_window      |
| Amplitude comparator trip, differential peak   | 740 mV at ss                            | bench amp_det          |
| Filter preset error 1 µs after the opposite rails | 3.1 mV ss, 3.0 mV ff                 | bench loop_filter      |
| Reference spur                                 | −118.5 dBc at tt                        | bench pump, `signoff sim benches/long.toml pump --corner tt --samples 0`, outside CI |
| Unknown output bits in and after reset         | 0 of 1040 checked                       | bench reset (Icarus)   |

The closed-loop benches run outside CI for now, from benches/long.toml. The settling run (`make settle`, behavioural
oscillator and dividers, transistor PFD, lock window, pump and filter, logic co-simulated) locked at ss with a hold
error of 2.9 ps, but from a 124 ps step and with 59 % model agreement. At tt and ff, where the oscillator gain at
lock is near 100 MHz/V and the model bandwidth near 0.5 MHz, it had not settled 2.7 µs after release (hold error
7.1 and 8.4 ps, no lock). The ten-cycle run on transistors
(`make cycles`) counted 32 oscillator cycles in every feedback period at tt, ss and ff and corrected with the right sign
at tt and ff, not for a lag at ss. The whole transistor loop (`make loop`) needs about 3.4 CPU hours at 6.25 ps steps
(doc/attempts/lock_tt-1.rst). Their rows, with every other row not met yet, are listed in signoff/pending.

## 4. Documents

| File                    | Contents                                                      |
|-------------------------|---------------------------------------------------------------|
| doc/design_review.rst   | the faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst    | each design failure met so far, with its cause and fix        |
| doc/sizing.rst          | specific current and slope factor of sg13_lv_nmos at tt, ss and ff (generated) |
| doc/attempts/           | recorded attempts at rows not met                             |
