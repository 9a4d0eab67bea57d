# cp: code step on the wire-loaded pump cell

Worktree /work/wt-cp, branch wt-cp. Every figure is from the schematic cells with the wire estimates of
/work/wt-wire/.notes/wire.md section 2 (no extracted layout). Probe decks ran by hand at ss in /tmp/cpp, one
ngspice each, with the bench's tolerances (reltol 1e-4, chgtol 1e-16) and a 10 ps maximum step.

## 1. Mechanism

The bench's code flop changes pump2..pump0 on the rising ref edge, and the enables follow about 0.5 to 1 ns
later, right on top of the detector's lock pulses (up and dn high from 0.71 to 1.47 ns after the source edge at
ss). The units therefore change over while their steering switches send them to out.

The enable pair of each unit is driven by one nand and one inverter. enb moves first and en follows one inverter
later (260 ps for en3 at ss with its new 10 fF). The same pair gates both halves in opposite senses:

| Transition | Source half (XMSX code, XMSW dump) | Sink half (XMSY code, XMSZ dump) |
|------------|------------------------------------|----------------------------------|
| unit on  | code closes before dump opens (overlap) | dump opens before code closes: cn floats and the sink pulls it from 0.39 V to 0.06 V, then XMSY recharges it from sn and out |
| unit off | code opens before dump closes: cp floats and the source current is lost to out, then dumps into dummy | dump closes before code opens (overlap) |

Both gaps take charge from out. Code 3 to 4 turns unit 3 on and units 1 and 2 off, code 4 to 3 the reverse,
so both steps are negative and the one that turns on two units' sinks is the larger. The gate charge of the
code switches adds to it. The dummy node is kicked by 20 mV in the same gap, which reaches out only through the
next pulses.

The new wire estimates add to exactly the nodes that set this charge: cn3 18 fF and cp3 30 fF recharge across
the gap, and en3 10 fF, enb3 11 fF slow the inverter and lengthen the gap (170 ps to 260 ps for unit 3 at ss). A
probe without the estimates on the unit and enable nodes (nowire below) gave −7.4 and −9.0 fC, against −8.4 and
−13.3 fC with them, so the estimates raised the charge of the step from 4 to 3 by half and took the row over 1 mV.

Charge into out against the twin, by cycle (probe decks, code up on the edge at 42 ns, down at 102 ns, ss):

| Probe | Cell | fC in the step cycle, 3 to 4 | fC, 4 to 3 | Peak step 3 to 4 (mV) | 4 to 3 (mV) | CPU |
|-------|------|------------------------------|------------|------------------------|-------------|-----|
| base  | branch as received | −8.36 | −13.34 | 0.625 | 0.963 | 192 s |
| late  | as received, bench's code flop clocked on the falling ref edge (diagnostic only) | +0.17 | +0.48 | 0.033 | 0.042 | 197 s |
| mbb   | cross-coupled nor pair on the source switches, inverted for the sink switches (make before break on both halves) | +5.76 | −18.39 | 0.513 | 1.476 | 241 s |
| rcd   | code lines through 50 kohm and 0.11 pF | +0.96 (−1.99 next cycle) | +0.28 (−2.00 next) | 0.086 | 0.107 | 223 s |
| r30   | code lines through 30 kohm and 0.11 pF | +0.40 (−1.16 next) | +0.32 (−1.03 next) | 0.049 | 0.038 | 235 s |
| r30b  | as r30 at ss with bcs passives (ss_bcs) | +0.25 (−1.07 next) | +0.56 (−0.87 next) | 0.079 | 0.064 | 232 s |

| nowire | as base without the new estimates on cp0..cp3, cn0..cn3, sp0..sp3, sn0..sn3, en1..en3, enb1..enb3 (diagnostic only) | −7.37 | −8.96 | 0.508 | 0.628 | 205 s |

The probe's windows are six cycles after the up step and five after the down step, shorter than the bench's.

The late probe shows that the whole step comes from switching inside a pulse. Make before break on both halves
made it worse, because the sink half then follows the source half by an inverter and the two halves of one unit
no longer change over together inside the pulse. Moving the change into the quiet part of the cycle needs no
timing match: every unit is then steered to the dummy node, and its transfer charge and gate charge land there.
With 50 kohm the enables moved 6.6 to 8.0 ns after the edge at ss, and the dummy node, kicked by the gap, was still
25 mV off out at the next pulse (−2 fC in that cycle). With 30 kohm they move 4.4 to 5.5 ns after the edge at ss
and 3.4 to 4.3 ns at ss_bcs, both well clear of the pulses (ending 1.5 ns after the edge) and of the next edge.

## 2. Change

xschem/cp.sch: pump0..pump2 reach the enable nands through RPL0..RPL2 (rppd 0.5 by 57 um, 30 kohm) and
CPL0..CPL2 (cap_cmim 8.5 by 8.5 um, 0.11 pF), nets pump0_late..pump2_late with a 5 fF wire estimate each. Every
existing device, size and wire estimate is unchanged. A code write now takes effect about 4 to 5 ns later at ss, which no
other bench notices (the code is static everywhere else).

## 3. Runs

Every signoff run used -j 1 and its own folder. CPU is /usr/bin/time's user time for the whole signoff run.

| Run | What | Corner | Figures (mV) | CPU |
|-----|------|--------|--------------|-----|
| cp-base-ss | cp_enable, branch as received (a94a613) | ss | code_up −0.640, code_down −1.0736, code_step 1.0736 (missed), enable_step 0.0026 | 465 s |
| cp-cpen-ss | cp_enable with the delayed code lines (09b47f9) | ss | code_up +0.527, code_down −0.260, code_step 0.527 (met), enable_step 0.0027 | 497 s |
| cp-cpen-tt | same | tt | code_up −0.120, code_down −0.040, code_step 0.120 (met), enable_step 0.0017 | 492 s |
| cp-cpen-ff | same | ff | code_up −0.119, code_down +0.032, code_step 0.119 (met), enable_step 0.0014 | 480 s |
| cp-cpen-ss_bcs | cp_enable on benches/crossings.toml, delayed code lines | ss_bcs | code_up +0.670, code_down −0.413, code_step 0.670 (met), enable_step 0.0035 | 492 s |
| cp-cpen-ff_hot | cp_enable on benches/crossings.toml, delayed code lines | ff_hot | code_up +0.108, code_down −0.104, code_step 0.108 (met), enable_step 0.0033 | 432 s |
| before-tt (hand run) | build/signoff/cp-cpen-tt's run.sp and cells.spice with the cp subckt of a94a613, ngspice by hand in /tmp/cpp/before-tt | tt | code_up −1.086, code_down −1.010, code_step 1.086 (missed), enable_step 0.0017 | 531 s |
| before-ff (hand run) | as before-tt with cp-cpen-ff's deck | ff | code_up −1.174, code_down −0.788, code_step 1.174 (missed), enable_step 0.0014 | 528 s |
| cp-pump-tt | pump bench, --samples 0 | tt | spur −98.652 dBc (met), window_margin 55.092 ps, window up/dn 73.041/42.98 ps, offset 17.949 ps (stretch, missed as before), ripple 16.615 uV, icp 98.296/98.291 uA, bench CPU 198 s | 200 s |

cp-pump-tt matches wire-pump-after2-tt of the wire notes (spur −98.644 dBc, window_margin 55.094 ps, offset 17.947
ps, ripple 16.615 uV) to the last digit or two, as expected for a change that only acts while a code bit moves.

## 4. What is left of the step

A hand run of the bench's mid run at ss with the mended cell and the waveforms written (/tmp/cpp/long.sp, 340 s)
gives exactly the bench's figures (code_up 0.527, code_down −0.260 mV) and shows where they come from. The code
change itself now moves vctrl by at most 0.07 mV. After it, the pump at code 4 delivers more net charge per cycle
than the twin at code 3, rising from 0 to 0.71 fC a cycle over about 15 cycles while the dummy node settles back
onto out (from −3.3 mV to −0.2 mV). That is the quarter more of the static offset's charge that the bench
description expects, and its drop across R1 and ramp make up code_up at the twentieth cycle. code_down is the same
drop leaving when the code returns to 3. The twin's own drift (twin_mid_mv) follows the same sign and size by
corner: +0.60 mV at ss and +0.88 at ss_bcs, where code_up is +0.53 and +0.67, and −0.22 and −0.36 mV at tt and ff,
where it is −0.12. On this branch the static offset (17.9 ps at tt in cp-pump-tt, a stretch row) is larger than
the bench description's "below 0.1 mV over 20 cycles" assumes, so the remaining margin of code_step at ss and
ss_bcs is set by the offset and not by the code switches.

## 5. Proposed text for doc/design_notes.rst

7.15 Code lines delayed past the pulses
---------------------------------------

With the wire estimates a pump code step in lock moved vctrl 1.09 mV at tt, 1.07 mV at ss and 1.17 mV at ff
(cp_enable bench, schematic, run cp-base-ss and hand runs of the cp-cpen-tt and cp-cpen-ff decks with the earlier
cell). A code bit changed the units during the detector's lock pulses, while their steering switches sent them to
out. The nand and inverter that drive each unit's enables move enb first, so the sink's dump switch opened before
its code switch closed and the source's code switch opened before its dump switch closed. The sink node fell
towards ground and the source current was lost for that gap, and both took charge from out (8.4 fC at the step from
3 to 4 and 13.3 fC from 4 to 3 at ss). The new loads on cn3, cp3, en3 and enb3 raised the second by half. Making
the transfer make before break on both halves made it worse, because the two halves of a unit then changed over at
different times inside the pulse. Each code bit now reaches its enables through 30 kΩ and 0.11 pF (RPL0 to RPL2,
CPL0 to CPL2), so the switches move 4.4 to 5.5 ns after the reference edge at ss (3.4 to 4.3 ns at ss_bcs), once every unit is steered to the dummy
node. The code step is then 0.120 mV at tt, 0.527 mV at ss, 0.119 mV at ff, 0.670 mV at ss_bcs and 0.108 mV at
ff_hot (runs cp-cpen-tt, -ss, -ff, -ss_bcs and -ff_hot). What remains at ss and ss_bcs is the quarter more static
offset that code 4 carries, which the twin at code 3 does not, and not the code change, which moves vctrl by less
than 0.07 mV.

## 6. Proposed text for signoff/pending and doc/crossings.rst

The entry crossing_code_step can be closed: on the delayed code lines the code step is 0.670 mV at ss_bcs
(cp-cpen-ss_bcs) and 0.108 mV at ff_hot (cp-cpen-ff_hot), against 1.25 and 1.09 mV on main's cells. In
doc/crossings.rst section 2.8 the row "vctrl step after a code step (mV)" would read 0.67 at ss_bcs and 0.11 at
ff_hot, with ss_cold and ff_wcs not run here, and the cp line of the open-case table would become "none".

## 7. Open

- ss_cold and ff_wcs were not run with the mended cell.
- The margin of code_step at ss (0.47 mV) and ss_bcs (0.33 mV) is now set by the static offset that code 4 adds,
  which grows with the offset itself (stretch row static_offset, 17.9 ps at tt on this branch).
- The pump bench ran at tt only, without mismatch samples (--samples 0), so window_margin was not judged as a row.
- cp_start and the loop benches, which also hold the pump, were not run. The code is static in them, and a code
  write now takes effect about 4 to 5 ns later at ss.
