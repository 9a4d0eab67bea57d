v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
loop_filter.sch          Third-order passive loop filter with tapped preset
============================================================} 0 -860 0 0 0.3 0.3 {}
T {Ports} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} 40 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -610 0 0 {name=p2 lab=vss}
C {iopin.sym} 40 -580 0 0 {name=p3 lab=cp_out}
C {iopin.sym} 40 -550 0 0 {name=p4 lab=vctrl}
C {ipin.sym} 40 -520 0 0 {name=p5 lab=preset}
C {ipin.sym} 40 -490 0 0 {name=p6 lab=preset_low}
C {ipin.sym} 40 -460 0 0 {name=p7 lab=preset_high}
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
T {Preset string, gated so it draws nothing in lock} 1200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -620 0 0 {name=M1 l=0.13u w=960u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X ad=163.2p as=166.6p pd=992.6u ps=1013u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1240 -650 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1200 -620 0 0 {name=l32 lab=preset_n}
C {lab_pin.sym} 1240 -590 0 0 {name=l33 lab=top}
C {lab_pin.sym} 1240 -620 0 0 {name=l34 lab=vdd}
T {960 um: 2 ohm, so its spread over the corners moves a tap by under 0.3 mV} 1260 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -520 0 0 {name=R4 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -550 0 0 {name=l35 lab=top}
C {lab_pin.sym} 1240 -490 0 0 {name=l36 lab=s1}
T {44 ohm unit: 530 ohm in all, so C1 reaches a new tap in 0.3 us at ss, 2.2 mA only while preset} 1260 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -430 0 0 {name=R5 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -460 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 1240 -400 0 0 {name=l38 lab=s2}
T {unit, as R4} 1260 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -340 0 0 {name=R6 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -370 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 1240 -310 0 0 {name=l40 lab=s3}
T {unit, as R4} 1260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -250 0 0 {name=R7 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -280 0 0 {name=l41 lab=s3}
C {lab_pin.sym} 1240 -220 0 0 {name=l42 lab=s4}
T {unit, as R4} 1260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -160 0 0 {name=R8 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -190 0 0 {name=l43 lab=s4}
C {lab_pin.sym} 1240 -130 0 0 {name=l44 lab=high}
T {unit, as R4} 1260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -70 0 0 {name=R9 w=6e-6 l=0.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -100 0 0 {name=l45 lab=high}
C {lab_pin.sym} 1240 -40 0 0 {name=l46 lab=mid}
T {0.4 ohm above a unit: takes up M1 and M2, so the taps sit at 5/12, 6/12 and 7/12 of vdd} 1260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -520 0 0 {name=R10 w=6e-6 l=0.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -550 0 0 {name=l47 lab=mid}
C {lab_pin.sym} 1740 -490 0 0 {name=l48 lab=low}
T {as R9} 1760 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -430 0 0 {name=R11 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -460 0 0 {name=l49 lab=low}
C {lab_pin.sym} 1740 -400 0 0 {name=l50 lab=t1}
T {unit, as R4} 1760 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -340 0 0 {name=R12 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -370 0 0 {name=l51 lab=t1}
C {lab_pin.sym} 1740 -310 0 0 {name=l52 lab=t2}
T {unit, as R4} 1760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -250 0 0 {name=R13 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -280 0 0 {name=l53 lab=t2}
C {lab_pin.sym} 1740 -220 0 0 {name=l54 lab=t3}
T {unit, as R4} 1760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -160 0 0 {name=R14 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -190 0 0 {name=l55 lab=t3}
C {lab_pin.sym} 1740 -130 0 0 {name=l56 lab=t4}
T {unit, as R4} 1760 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -70 0 0 {name=R15 w=6e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -100 0 0 {name=l57 lab=t4}
C {lab_pin.sym} 1740 -40 0 0 {name=l58 lab=bot}
T {unit, as R4} 1760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 80 0 0 {name=M2 l=0.13u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=54.4p as=57.8p pd=330.9u ps=351.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1740 50 0 0 {name=l59 lab=bot}
C {lab_pin.sym} 1700 80 0 0 {name=l60 lab=preset}
C {lab_pin.sym} 1740 110 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1740 80 0 0 {name=l62 lab=vss}
T {320 um: as M1's resistance, so the taps stay centred} 1760 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 -520 0 0 {name=R16 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -550 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2240 -490 0 0 {name=l64 lab=top}
T {100 kohm keepers: hold the idle string near vdd/2, where every tap switch is off by at least 0.2 V, at 6 uA} 2260 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 -400 0 0 {name=R17 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -430 0 0 {name=l65 lab=bot}
C {lab_pin.sym} 2240 -370 0 0 {name=l66 lab=vss}
T {as R16} 2260 -410 0 0 0.2 0.2 {}
T {Tap switches onto C1} 2900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -620 0 0 {name=M3 l=0.13u w=100u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=17p as=19.83p pd=104.1u ps=121.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2940 -650 0 0 {name=l67 lab=nz}
C {lab_pin.sym} 2900 -620 0 0 {name=l68 lab=sel_low}
C {lab_pin.sym} 2940 -590 0 0 {name=l69 lab=low}
C {lab_pin.sym} 2940 -620 0 0 {name=l70 lab=vss}
T {100 um: 50 ohm at 5/12 vdd at ss, where a PMOS would be off} 2960 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -500 0 0 {name=M4 l=0.13u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X ad=34p as=37.4p pd=206.8u ps=227.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2940 -530 0 0 {name=l71 lab=nz}
C {lab_pin.sym} 2900 -500 0 0 {name=l72 lab=sel_mid}
C {lab_pin.sym} 2940 -470 0 0 {name=l73 lab=mid}
C {lab_pin.sym} 2940 -500 0 0 {name=l74 lab=vss}
T {200 um: 70 ohm at vdd/2 at ss, NMOS alone to keep PMOS drain leakage off C1} 2960 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -380 0 0 {name=M5 l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X ad=20.4p as=23.8p pd=124.1u ps=144.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2940 -410 0 0 {name=l75 lab=high}
C {lab_pin.sym} 2900 -380 0 0 {name=l76 lab=sel_high_n}
C {lab_pin.sym} 2940 -350 0 0 {name=l77 lab=nz}
C {lab_pin.sym} 2940 -380 0 0 {name=l78 lab=vdd}
T {120 um: 100 ohm at 7/12 vdd at ss, no wider since its drain leaks into C1 when hot} 2960 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -260 0 0 {name=M6 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=20.4p as=23.8p pd=124.1u ps=144.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2940 -290 0 0 {name=l79 lab=nz}
C {lab_pin.sym} 2900 -260 0 0 {name=l80 lab=sel_high}
C {lab_pin.sym} 2940 -230 0 0 {name=l81 lab=high}
C {lab_pin.sym} 2940 -260 0 0 {name=l82 lab=vss}
T {120 um: carries the start of a step up from the low tap, while M5 is still slow} 2960 -270 0 0 0.2 0.2 {}
T {cp_out and vctrl switches} 2900 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -80 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2940 -110 0 0 {name=l83 lab=cp_out}
C {lab_pin.sym} 2900 -80 0 0 {name=l84 lab=preset}
C {lab_pin.sym} 2940 -50 0 0 {name=l85 lab=nz}
C {lab_pin.sym} 2940 -80 0 0 {name=l86 lab=vss}
T {4 and 8 um: cp_out trails nz by 0.1 mV at the end of a tap change} 2960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 40 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=2.72p pd=8.68u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2940 10 0 0 {name=l87 lab=nz}
C {lab_pin.sym} 2900 40 0 0 {name=l88 lab=preset_n}
C {lab_pin.sym} 2940 70 0 0 {name=l89 lab=cp_out}
C {lab_pin.sym} 2940 40 0 0 {name=l90 lab=vdd}
T {8 um: twice M7, for the upper half of the range} 2960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 160 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2940 130 0 0 {name=l91 lab=vctrl}
C {lab_pin.sym} 2900 160 0 0 {name=l92 lab=preset}
C {lab_pin.sym} 2940 190 0 0 {name=l93 lab=nz}
C {lab_pin.sym} 2940 160 0 0 {name=l94 lab=vss}
T {4 and 8 um: as the cp_out switch} 2960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 280 0 0 {name=M10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=2.72p pd=8.68u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2940 250 0 0 {name=l95 lab=nz}
C {lab_pin.sym} 2900 280 0 0 {name=l96 lab=preset_n}
C {lab_pin.sym} 2940 310 0 0 {name=l97 lab=vctrl}
C {lab_pin.sym} 2940 280 0 0 {name=l98 lab=vdd}
T {8 um: as M8} 2960 270 0 0 0.2 0.2 {}
T {Tap decode: low wins when both selects are high} 3700 -700 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3760 -620 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3720 -620 0 0 {name=l99 lab=preset}
C {lab_pin.sym} 3800 -620 0 0 {name=l100 lab=preset_n}
T {inv_4: M1's 960 um gate} 3700 -570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3760 -520 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3720 -520 0 0 {name=l101 lab=preset_low}
C {lab_pin.sym} 3800 -520 0 0 {name=l102 lab=preset_low_n}
T {smallest kit cells: the switch gates may take nanoseconds} 3700 -470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3760 -420 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3720 -420 0 0 {name=l103 lab=preset_high}
C {lab_pin.sym} 3800 -420 0 0 {name=l104 lab=preset_high_n}
T {as x2} 3700 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3780 -300 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3720 -320 0 0 {name=l105 lab=preset_n}
C {lab_pin.sym} 3720 -280 0 0 {name=l106 lab=preset_low_n}
C {lab_pin.sym} 3840 -300 0 0 {name=l107 lab=sel_low}
T {as x2} 3720 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 3780 -160 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3720 -200 0 0 {name=l108 lab=preset_n}
C {lab_pin.sym} 3720 -160 0 0 {name=l109 lab=preset_high_n}
C {lab_pin.sym} 3720 -120 0 0 {name=l110 lab=preset_low}
C {lab_pin.sym} 3840 -160 0 0 {name=l111 lab=sel_high}
T {as x2} 3720 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3760 -40 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3720 -40 0 0 {name=l112 lab=sel_high}
C {lab_pin.sym} 3800 -40 0 0 {name=l113 lab=sel_high_n}
T {as x2} 3700 10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 3780 80 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3720 40 0 0 {name=l114 lab=preset_n}
C {lab_pin.sym} 3720 80 0 0 {name=l115 lab=preset_low}
C {lab_pin.sym} 3720 120 0 0 {name=l116 lab=preset_high}
C {lab_pin.sym} 3840 80 0 0 {name=l117 lab=sel_mid}
T {as x2} 3720 130 0 0 0.2 0.2 {}
T {Wire loads} 4440 -650 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 4440 -600 0 0 0.15 0.15 {}
C {capa.sym} 4440 -390 0 0 {name=Cw1 m=1 value=45f device="wire load"}
C {lab_pin.sym} 4440 -420 0 0 {name=lw1 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 4440 -360 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {45 fF: preset switches 20 um, 150 um from the pump and 100 um to R1, C2 and R3 at 0.21 and 0.15 fF/um, x2.2 on 20 fF; small beside C2's 3 pF} 4470 -400 0 0 0.15 0.15 {}
C {capa.sym} 4440 -280 0 0 {name=Cw2 m=1 value=40f device="wire load"}
C {lab_pin.sym} 4440 -310 0 0 {name=lw3 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 4440 -250 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {40 fF: preset switches 20 um, 250 um to the oscillator at 0.21 and 0.15 fF/um, x1.3 on 30 fF; small beside the oscillator's 5 pF CCTL} 4470 -290 0 0 0.15 0.15 {}
