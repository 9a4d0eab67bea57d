v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
loop_filter.sch          Third-order passive loop filter with preset
============================================================} 0 -860 0 0 0.3 0.3 {}
T {Ports} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} 40 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -610 0 0 {name=p2 lab=vss}
C {iopin.sym} 40 -580 0 0 {name=p3 lab=cp_out}
C {iopin.sym} 40 -550 0 0 {name=p4 lab=vctrl}
C {ipin.sym} 40 -520 0 0 {name=p5 lab=preset}
T {Zero: R1 and C1} 300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 320 -600 0 0 {name=R1 w=1e-6 l=36.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -630 0 0 {name=l1 lab=cp_out}
C {lab_pin.sym} 320 -570 0 0 {name=l2 lab=nz}
T {9.4 kohm: 1.0 MHz with 100 uA at the oscillator's 147 MHz/V, so the pump code sits mid-range at every corner} 340 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -460 0 0 {name=C1a model=cap_cmim w=129e-6 l=129e-6 spiceprefix=X m=1}
C {lab_pin.sym} 320 -490 0 0 {name=l3 lab=nz}
C {lab_pin.sym} 320 -430 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -460 0 0 {name=C1b model=cap_cmim w=129e-6 l=129e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -490 0 0 {name=l5 lab=nz}
C {lab_pin.sym} 400 -430 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 -460 0 0 {name=C1c model=cap_cmim w=129e-6 l=129e-6 spiceprefix=X m=1}
C {lab_pin.sym} 480 -490 0 0 {name=l7 lab=nz}
C {lab_pin.sym} 480 -430 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -460 0 0 {name=C1d model=cap_cmim w=129e-6 l=129e-6 spiceprefix=X m=1}
C {lab_pin.sym} 560 -490 0 0 {name=l9 lab=nz}
C {lab_pin.sym} 560 -430 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 -460 0 0 {name=C1e model=cap_cmim w=129e-6 l=129e-6 spiceprefix=X m=1}
C {lab_pin.sym} 640 -490 0 0 {name=l11 lab=nz}
C {lab_pin.sym} 640 -430 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 -340 0 0 {name=C1f model=cap_cmim w=129e-6 l=129e-6 spiceprefix=X m=1}
C {lab_pin.sym} 320 -370 0 0 {name=l13 lab=nz}
C {lab_pin.sym} 320 -310 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -340 0 0 {name=C1g model=cap_cmim w=129e-6 l=129e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 -370 0 0 {name=l15 lab=nz}
C {lab_pin.sym} 400 -310 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 -340 0 0 {name=C1h model=cap_cmim w=129e-6 l=129e-6 spiceprefix=X m=1}
C {lab_pin.sym} 480 -370 0 0 {name=l17 lab=nz}
C {lab_pin.sym} 480 -310 0 0 {name=l18 lab=vss}
T {C1: eight 25 pF squares make 200 pF, the zero at 85 kHz} 300 -280 0 0 0.2 0.2 {}
T {Ripple pole: C2} 760 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 780 -600 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 spiceprefix=X m=1}
C {lab_pin.sym} 780 -630 0 0 {name=l23 lab=cp_out}
C {lab_pin.sym} 780 -570 0 0 {name=l24 lab=vss}
T {3 pF: the oscillator's 5.6 pF behind R3 does most of the ripple filtering, so C2 stays small for phase margin} 800 -610 0 0 0.2 0.2 {}
T {Third pole: R3 into the oscillator control input} 760 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 780 -440 0 0 {name=R3 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -470 0 0 {name=l25 lab=cp_out}
C {lab_pin.sym} 780 -410 0 0 {name=l26 lab=vctrl}
T {3 kohm: with the oscillator's 5.6 pF control input, a pole at 9.4 MHz} 800 -450 0 0 0.2 0.2 {}
T {Wire loads} 760 -360 0 0 0.3 0.3 {}
C {capa.sym} 780 -280 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 780 -310 0 0 {name=l27 lab=cp_out}
C {lab_pin.sym} 780 -250 0 0 {name=l28 lab=vss}
T {wire load estimate, pump to filter} 800 -290 0 0 0.2 0.2 {}
C {capa.sym} 940 -280 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 940 -310 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 940 -250 0 0 {name=l30 lab=vss}
T {wire load estimate, filter to varactor} 960 -290 0 0 0.2 0.2 {}
T {Preset divider, gated so it draws nothing in lock} 1200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -620 0 0 {name=M1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X ad=5.44p as=6.12p pd=37u ps=41u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1240 -650 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1200 -620 0 0 {name=l32 lab=preset_n}
C {lab_pin.sym} 1240 -590 0 0 {name=l33 lab=top}
C {lab_pin.sym} 1240 -620 0 0 {name=l34 lab=vdd}
T {32 um: small against 500 ohm at ss} 1260 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -520 0 0 {name=R4 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -550 0 0 {name=l35 lab=top}
C {lab_pin.sym} 1240 -490 0 0 {name=l36 lab=mid}
T {500 ohm: 200 pF settles to 2 mV within 1 us at ss, 1.2 mA only while preset} 1260 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -430 0 0 {name=R5 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -460 0 0 {name=l37 lab=mid}
C {lab_pin.sym} 1240 -400 0 0 {name=l38 lab=bot}
T {equal to R4, so mid sits at vdd/2} 1260 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -340 0 0 {name=M2 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.04p as=2.55p pd=14u ps=18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1240 -370 0 0 {name=l39 lab=bot}
C {lab_pin.sym} 1200 -340 0 0 {name=l40 lab=preset}
C {lab_pin.sym} 1240 -310 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1240 -340 0 0 {name=l42 lab=vss}
T {12 um: matches M1} 1260 -350 0 0 0.2 0.2 {}
T {Preset switches, one per node} 1500 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -620 0 0 {name=M3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.4p as=4.25p pd=22u ps=27u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 -650 0 0 {name=l43 lab=mid}
C {lab_pin.sym} 1500 -620 0 0 {name=l44 lab=preset}
C {lab_pin.sym} 1540 -590 0 0 {name=l45 lab=nz}
C {lab_pin.sym} 1540 -620 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -620 0 0 {name=M4 l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X ad=6.8p as=7.65p pd=43u ps=48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1680 -650 0 0 {name=l47 lab=mid}
C {lab_pin.sym} 1640 -620 0 0 {name=l48 lab=preset_n}
C {lab_pin.sym} 1680 -590 0 0 {name=l49 lab=nz}
C {lab_pin.sym} 1680 -620 0 0 {name=l50 lab=vdd}
T {C1 switch: at ss and 125 C both halves sit near threshold at vdd/2, so 20 and 40 um} 1700 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -500 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.68p pd=2.7u ps=5.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 -530 0 0 {name=l51 lab=mid}
C {lab_pin.sym} 1500 -500 0 0 {name=l52 lab=preset}
C {lab_pin.sym} 1540 -470 0 0 {name=l53 lab=cp_out}
C {lab_pin.sym} 1540 -500 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -500 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=1.36p pd=4.7u ps=9.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1680 -530 0 0 {name=l55 lab=mid}
C {lab_pin.sym} 1640 -500 0 0 {name=l56 lab=preset_n}
C {lab_pin.sym} 1680 -470 0 0 {name=l57 lab=cp_out}
C {lab_pin.sym} 1680 -500 0 0 {name=l58 lab=vdd}
T {C2 switch: 3 pF needs far less than the C1 switch} 1700 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -380 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.68p pd=2.7u ps=5.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 -410 0 0 {name=l59 lab=mid}
C {lab_pin.sym} 1500 -380 0 0 {name=l60 lab=preset}
C {lab_pin.sym} 1540 -350 0 0 {name=l61 lab=vctrl}
C {lab_pin.sym} 1540 -380 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -380 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=1.36p pd=4.7u ps=9.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1680 -410 0 0 {name=l63 lab=mid}
C {lab_pin.sym} 1640 -380 0 0 {name=l64 lab=preset_n}
C {lab_pin.sym} 1680 -350 0 0 {name=l65 lab=vctrl}
C {lab_pin.sym} 1680 -380 0 0 {name=l66 lab=vdd}
T {vctrl switch: same as the C2 switch, and R3 from cp_out helps it settle the oscillator's 6 pF} 1700 -390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1560 -240 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1520 -240 0 0 {name=l67 lab=preset}
C {lab_pin.sym} 1600 -240 0 0 {name=l68 lab=preset_n}
T {kit inverter for the p-switch gates} 1620 -250 0 0 0.2 0.2 {}
