# Alrix

Alrix is a 3.2 GHz integer-N charge-pump PLL on IHP SG13G2, the general clock generator of a system on chip. A
100 MHz reference is multiplied by 32. The LC oscillator gives the 3.2 GHz output, a CML divide-by-2 the 1.6 GHz
output, and a TSPC divide-by-16 the feedback clock. It runs from 1.2 V ±5 % between −40 °C and 125 °C.

## 1. Block diagram

```
 ref_in ─► ref_buf ─► pfd ─up/dn─► cp ─► loop_filter ─vctrl─► vco (coil, vco_core, band_bank, tail_dac, amp_det)
                       ▲   │                                        │            ▲ ic_bias
                       │   └─► lock_window ─late─► alrix_ctrl       │
                       │                                            ├─► c2c ─► out_3g2
            tspc_div16 ◄── c2c ◄── div2 ◄───────────────────────────┘
                 │          └─► out_1g6
                 └─ fb, tap400
```

## 2. Use

The project needs the `signoff` command, which judges every row of the specification. Two commands cover the work:

| Command      | What it does                                                                  |
|--------------|-------------------------------------------------------------------------------|
| `make loop`  | the closed loop on transistors at the typical corner (`CORNER=ss` for another) |
| `make check` | the test command: netlists, pytest, `signoff run` on each configuration, and the pending list |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. Rows not met yet, and parts not built yet, are
listed in signoff/pending with their reasons, and `make check` prints that list.

## 3. Results

Every figure below names the run that made it and whether it comes from the schematic, the model or an extracted
layout.

| Figure | Value | Source |
|--------|-------|--------|
| Loop-filter preset error after 1 µs | 3.1 mV at ss, 3.0 mV at ff | schematic, `signoff run` bench loop_filter |
