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
| `make vco`, `make settle`, `make cycles` | one command bench at `CORNER` (default tt)                              |
| `make sizing`           | regenerates doc/sizing.rst from sg13_lv_nmos sweeps at tt, ss and ff                  |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason. That list also holds every cell, bench and fault not built yet, and
`make check` prints it.

The flow needs ngspice with its XSPICE d_cosim model and `ngspice vlnggen`, Verilator, Icarus Verilog, Yosys with
read_slang, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest
(requirements.txt).

## 3. Results

Each figure names the run that made it. Every figure here comes from the schematic, with estimated wire loads and
junction areas. Nothing is drawn or extracted yet.

| Figure | Value | Run |
|--------|-------|-----|
| Loop-filter preset error 1 µs after preset from the rails | 3.1 mV at ss, 3.0 mV at ff (limit 10 mV) | `signoff run`, bench loop_filter |
| Lock window | 55.4 to 59.6 ps at tt | `signoff sim ... lock_window --corner tt` |
| Amplitude comparator trip | 740 mV differential peak at ss | `signoff sim ... amp_det --corner ss` |
