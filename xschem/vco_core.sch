v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vco_core.sch             Cross-coupled NMOS pair and MOS varactors
============================================================} -400 -900 0 0 0.3 0.3 {}
T {Junction areas follow the kit's own rule of 0.34 um end and 0.38 um shared diffusion.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=outp}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=tail}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=vctrl}
T {cross-coupled pair} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X ad=60.800p as=62.300p pd=344.32u ps=354.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -630 2 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -600 0 0 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -570 2 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -600 2 0 {name=l13 sig_type=std_logic lab=vss}
T {320/0.13 um, 2462 sq: Ispec_sq 0.513 uA gives IC 1.85 at 2.34 mA (tt), 2.01 ss, 1.95 ff} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=M2 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X ad=60.800p as=62.300p pd=344.32u ps=354.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -480 2 0 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -450 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -420 2 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -450 2 0 {name=l19 sig_type=std_logic lab=vss}
T {matches M1, 5 um fingers} 60 -460 0 0 0.2 0.2 {}
T {varactor, 16 units per side in two bias groups} 700 -700 0 0 0.3 0.3 {}
T {Units of 8 um are repeated because the rfmode=1 model adds about 40 ohm of gate resistance to each instance, so one wide device has a Q near 2.} 700 -670 0 0 0.2 0.2 {}
T {8/0.25 um units, Q near 30 at 3.2 GHz each. MVx0 to MVx10 have their gates at 5/6 vdd, MVx11 to MVx15 at vdd/2.} 700 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -520 0 0 {name=MVP0 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 720 -550 2 0 {name=l25 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 -520 0 0 {name=l26 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 720 -490 2 0 {name=l27 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 -520 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -520 0 0 {name=MVP1 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1020 -550 2 0 {name=l30 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 -520 0 0 {name=l31 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 1020 -490 2 0 {name=l32 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 -520 2 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -520 0 0 {name=MVP2 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1320 -550 2 0 {name=l35 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 -520 0 0 {name=l36 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 1320 -490 2 0 {name=l37 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 -520 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -520 0 0 {name=MVP3 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1620 -550 2 0 {name=l40 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 -520 0 0 {name=l41 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 1620 -490 2 0 {name=l42 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 -520 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -370 0 0 {name=MVP4 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 720 -400 2 0 {name=l45 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 -370 0 0 {name=l46 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 720 -340 2 0 {name=l47 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 -370 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -370 0 0 {name=MVP5 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1020 -400 2 0 {name=l50 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 -370 0 0 {name=l51 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 1020 -340 2 0 {name=l52 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 -370 2 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -370 0 0 {name=MVP6 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1320 -400 2 0 {name=l55 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 -370 0 0 {name=l56 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 1320 -340 2 0 {name=l57 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 -370 2 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -370 0 0 {name=MVP7 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1620 -400 2 0 {name=l60 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 -370 0 0 {name=l61 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 1620 -340 2 0 {name=l62 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 -370 2 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=MVP8 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 720 -250 2 0 {name=l65 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 -220 0 0 {name=l66 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 720 -190 2 0 {name=l67 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 -220 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 0 {name=MVP9 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1020 -250 2 0 {name=l70 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 -220 0 0 {name=l71 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 1020 -190 2 0 {name=l72 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 -220 2 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=MVP10 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1320 -250 2 0 {name=l75 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 -220 0 0 {name=l76 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 1320 -190 2 0 {name=l77 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 -220 2 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -220 0 0 {name=MVP11 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1620 -250 2 0 {name=l80 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 -220 0 0 {name=l81 sig_type=std_logic lab=gate_mid_p}
C {lab_pin.sym} 1620 -190 2 0 {name=l82 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 -220 2 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -70 0 0 {name=MVP12 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 720 -100 2 0 {name=l85 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 -70 0 0 {name=l86 sig_type=std_logic lab=gate_mid_p}
C {lab_pin.sym} 720 -40 2 0 {name=l87 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 -70 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -70 0 0 {name=MVP13 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1020 -100 2 0 {name=l90 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 -70 0 0 {name=l91 sig_type=std_logic lab=gate_mid_p}
C {lab_pin.sym} 1020 -40 2 0 {name=l92 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 -70 2 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -70 0 0 {name=MVP14 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1320 -100 2 0 {name=l95 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 -70 0 0 {name=l96 sig_type=std_logic lab=gate_mid_p}
C {lab_pin.sym} 1320 -40 2 0 {name=l97 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 -70 2 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -70 0 0 {name=MVP15 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1620 -100 2 0 {name=l100 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 -70 0 0 {name=l101 sig_type=std_logic lab=gate_mid_p}
C {lab_pin.sym} 1620 -40 2 0 {name=l102 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 -70 2 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MVN0 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 720 90 2 0 {name=l105 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 120 0 0 {name=l106 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 720 150 2 0 {name=l107 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 120 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MVN1 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1020 90 2 0 {name=l110 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 120 0 0 {name=l111 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 1020 150 2 0 {name=l112 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 120 2 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MVN2 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1320 90 2 0 {name=l115 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 120 0 0 {name=l116 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 1320 150 2 0 {name=l117 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 120 2 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MVN3 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1620 90 2 0 {name=l120 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 120 0 0 {name=l121 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 1620 150 2 0 {name=l122 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 120 2 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 270 0 0 {name=MVN4 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 720 240 2 0 {name=l125 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 270 0 0 {name=l126 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 720 300 2 0 {name=l127 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 270 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 270 0 0 {name=MVN5 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1020 240 2 0 {name=l130 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 270 0 0 {name=l131 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 1020 300 2 0 {name=l132 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 270 2 0 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 270 0 0 {name=MVN6 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1320 240 2 0 {name=l135 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 270 0 0 {name=l136 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 1320 300 2 0 {name=l137 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 270 2 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 270 0 0 {name=MVN7 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1620 240 2 0 {name=l140 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 270 0 0 {name=l141 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 1620 300 2 0 {name=l142 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 270 2 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=MVN8 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 720 390 2 0 {name=l145 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 420 0 0 {name=l146 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 720 450 2 0 {name=l147 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 420 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MVN9 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1020 390 2 0 {name=l150 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 420 0 0 {name=l151 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 1020 450 2 0 {name=l152 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 420 2 0 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=MVN10 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1320 390 2 0 {name=l155 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 420 0 0 {name=l156 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 1320 450 2 0 {name=l157 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 420 2 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=MVN11 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1620 390 2 0 {name=l160 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 420 0 0 {name=l161 sig_type=std_logic lab=gate_mid_n}
C {lab_pin.sym} 1620 450 2 0 {name=l162 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 420 2 0 {name=l163 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 570 0 0 {name=MVN12 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 720 540 2 0 {name=l165 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 570 0 0 {name=l166 sig_type=std_logic lab=gate_mid_n}
C {lab_pin.sym} 720 600 2 0 {name=l167 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 570 2 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 570 0 0 {name=MVN13 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1020 540 2 0 {name=l170 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 980 570 0 0 {name=l171 sig_type=std_logic lab=gate_mid_n}
C {lab_pin.sym} 1020 600 2 0 {name=l172 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 570 2 0 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 570 0 0 {name=MVN14 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1320 540 2 0 {name=l175 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 570 0 0 {name=l176 sig_type=std_logic lab=gate_mid_n}
C {lab_pin.sym} 1320 600 2 0 {name=l177 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 570 2 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 570 0 0 {name=MVN15 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.520p as=2.120p pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps rfmode=1"}
C {lab_pin.sym} 1620 540 2 0 {name=l180 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 570 0 0 {name=l181 sig_type=std_logic lab=gate_mid_n}
C {lab_pin.sym} 1620 600 2 0 {name=l182 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 570 2 0 {name=l183 sig_type=std_logic lab=vss}
T {varactor gate coupling and bias} 2000 -700 0 0 0.3 0.3 {}
T {The gates are AC-coupled and biased below vdd, so the two C-V steps sit 0.4 V apart across mid-window. The gain then stays within 13 % over vdd/2 +- 0.15 V at every corner, where it ran from 76 to 193 MHz/V at tt with the gates on the tank.} 2000 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -560 0 0 {name=CCHP model=cap_cmim w=51.6e-6 l=51.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2000 -590 0 0 {name=l300 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 -530 0 0 {name=l301 sig_type=std_logic lab=gate_high_p}
T {4 pF, about ten times the 11 units' gate load. Above 0.4 MHz the gain is 3 to 5 % under its static value.} 2030 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -450 0 0 {name=CCHN model=cap_cmim w=51.6e-6 l=51.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2000 -480 0 0 {name=l302 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 -420 0 0 {name=l303 sig_type=std_logic lab=gate_high_n}
T {matches CCHP} 2030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -340 0 0 {name=CCMP model=cap_cmim w=36.5e-6 l=36.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2000 -370 0 0 {name=l304 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 -310 0 0 {name=l305 sig_type=std_logic lab=gate_mid_p}
T {2 pF for 5 units, same ratio as CCHP} 2030 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -230 0 0 {name=CCMN model=cap_cmim w=36.5e-6 l=36.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2000 -260 0 0 {name=l306 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 -200 0 0 {name=l307 sig_type=std_logic lab=gate_mid_n}
T {matches CCMP} 2030 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -120 0 0 {name=RBHP w=0.5e-6 l=197e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -150 0 0 {name=l308 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 2000 -90 0 0 {name=l309 sig_type=std_logic lab=bias_high}
T {100 kohm: the gate settles in 0.45 us. With the divider, about -120 dBc/Hz at 1 MHz (estimate).} 2030 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -10 0 0 {name=RBHN w=0.5e-6 l=197e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches RBHP} 2030 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -40 0 0 {name=l310 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 2000 20 0 0 {name=l311 sig_type=std_logic lab=bias_high}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=RBMP w=0.5e-6 l=197e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches RBHP} 2030 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 70 0 0 {name=l312 sig_type=std_logic lab=gate_mid_p}
C {lab_pin.sym} 2000 130 0 0 {name=l313 sig_type=std_logic lab=bias_mid}
C {sg13g2_pr/rppd.sym} 2000 210 0 0 {name=RBMN w=0.5e-6 l=197e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches RBHP} 2030 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 180 0 0 {name=l314 sig_type=std_logic lab=gate_mid_n}
C {lab_pin.sym} 2000 240 0 0 {name=l315 sig_type=std_logic lab=bias_mid}
T {bias divider, six equal 20 kohm units} 2900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2900 -600 0 0 {name=RD1 w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -630 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 -570 0 0 {name=l317 sig_type=std_logic lab=bias_high}
T {10 uA from vdd. One unit above bias_high and three below bias_mid set 5/6 vdd and vdd/2.} 2930 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 -500 0 0 {name=RD2 w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -530 0 0 {name=l318 sig_type=std_logic lab=bias_high}
C {lab_pin.sym} 2900 -470 0 0 {name=l319 sig_type=std_logic lab=divider_1}
C {sg13g2_pr/rppd.sym} 2900 -400 0 0 {name=RD3 w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -430 0 0 {name=l320 sig_type=std_logic lab=divider_1}
C {lab_pin.sym} 2900 -370 0 0 {name=l321 sig_type=std_logic lab=bias_mid}
C {sg13g2_pr/rppd.sym} 2900 -300 0 0 {name=RD4 w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -330 0 0 {name=l322 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} 2900 -270 0 0 {name=l323 sig_type=std_logic lab=divider_2}
C {sg13g2_pr/rppd.sym} 2900 -200 0 0 {name=RD5 w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -230 0 0 {name=l324 sig_type=std_logic lab=divider_2}
C {lab_pin.sym} 2900 -170 0 0 {name=l325 sig_type=std_logic lab=divider_3}
C {sg13g2_pr/rppd.sym} 2900 -100 0 0 {name=RD6 w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -130 0 0 {name=l326 sig_type=std_logic lab=divider_3}
C {lab_pin.sym} 2900 -70 0 0 {name=l327 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 0 0 0 {name=CDH model=cap_cmim w=51.6e-6 l=51.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2900 -30 0 0 {name=l328 sig_type=std_logic lab=bias_high}
C {lab_pin.sym} 2900 30 0 0 {name=l329 sig_type=std_logic lab=vss}
T {4 pF: divider noise off the gates above 2 MHz} 2930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 110 0 0 {name=CDM model=cap_cmim w=51.6e-6 l=51.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2900 80 0 0 {name=l330 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} 2900 140 0 0 {name=l331 sig_type=std_logic lab=vss}
T {matches CDH} 2930 100 0 0 0.2 0.2 {}
T {control input decoupling} 3700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -600 0 0 {name=CCTL model=cap_cmim w=57.7e-6 l=57.7e-6 spiceprefix=X m=1}
C {lab_pin.sym} 3700 -630 0 0 {name=l332 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3700 -570 0 0 {name=l333 sig_type=std_logic lab=vss}
T {5 pF: the tank's common-mode ripple at twice the oscillation frequency reaches vctrl through the varactors and detunes them. Behind R3 the tank ran 17 MHz fast with no cap here, and 1.7 MHz at most (ss) with 5 pF.} 3730 -610 0 0 0.2 0.2 {}
T {Wire loads} 4300 -630 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 4300 -580 0 0 0.15 0.15 {}
C {capa.sym} 4300 -370 0 0 {name=CW2 m=1 value=150f device="wire load"}
C {lab_pin.sym} 4300 -400 0 0 {name=lw1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4300 -340 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {150 fF: pair drains and gates 504 um, coil, coupling caps, bank and buffer inputs 300 um at 0.21 and 0.15 fF/um, x15 on 10 fF} 4330 -380 0 0 0.15 0.15 {}
C {capa.sym} 4300 -260 0 0 {name=CW3 m=1 value=150f device="wire load"}
C {lab_pin.sym} 4300 -290 0 0 {name=lw3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4300 -230 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {150 fF: as outp at 0.21 and 0.15 fF/um, x15 on 10 fF} 4330 -270 0 0 0.15 0.15 {}
C {capa.sym} 4300 -150 0 0 {name=CW4 m=1 value=130f device="wire load"}
C {lab_pin.sym} 4300 -180 0 0 {name=lw5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4300 -120 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {130 fF: 66 source strips of the pair 591 um, 50 um to tail_dac at 0.21 and 0.15 fF/um, x13 on 10 fF} 4330 -160 0 0 0.15 0.15 {}
C {capa.sym} 4300 -40 0 0 {name=CW1 m=1 value=200f device="wire load"}
C {lab_pin.sym} 4300 -70 0 0 {name=lw7 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 4300 -10 0 0 {name=lw8 sig_type=std_logic lab=vss}
T {200 fF: 160 strips of the 32 varactor units 940 um at 0.21 fF/um, x4.0 on 50 fF; 3.6 % of CCTL's 5 pF} 4330 -50 0 0 0.15 0.15 {}
C {capa.sym} 4300 70 0 0 {name=CW5 m=1 value=40f device="wire load"}
C {lab_pin.sym} 4300 40 0 0 {name=lw9 sig_type=std_logic lab=gate_high_p}
C {lab_pin.sym} 4300 100 0 0 {name=lw10 sig_type=std_logic lab=vss}
T {40 fF: 44 gate contacts 152 um, 40 um to CCHP and RBHP, CCHP's bottom plate at 0.21 and 0.15 fF/um, x2.0 on 20 fF} 4330 60 0 0 0.15 0.15 {}
C {capa.sym} 4300 180 0 0 {name=CW6 m=1 value=40f device="wire load"}
C {lab_pin.sym} 4300 150 0 0 {name=lw11 sig_type=std_logic lab=gate_high_n}
C {lab_pin.sym} 4300 210 0 0 {name=lw12 sig_type=std_logic lab=vss}
T {40 fF: as gate_high_p at 0.21 and 0.15 fF/um, x2.0 on 20 fF} 4330 170 0 0 0.15 0.15 {}
C {capa.sym} 4300 290 0 0 {name=CW7 m=1 value=25f device="wire load"}
C {lab_pin.sym} 4300 260 0 0 {name=lw13 sig_type=std_logic lab=gate_mid_p}
C {lab_pin.sym} 4300 320 0 0 {name=lw14 sig_type=std_logic lab=vss}
T {25 fF: 20 gate contacts 75 um, 40 um to CCMP and RBMP, CCMP's bottom plate at 0.21 and 0.15 fF/um, x2.5 on 10 fF} 4330 280 0 0 0.15 0.15 {}
C {capa.sym} 4300 400 0 0 {name=CW8 m=1 value=25f device="wire load"}
C {lab_pin.sym} 4300 370 0 0 {name=lw15 sig_type=std_logic lab=gate_mid_n}
C {lab_pin.sym} 4300 430 0 0 {name=lw16 sig_type=std_logic lab=vss}
T {25 fF: as gate_mid_p at 0.21 and 0.15 fF/um, x2.5 on 10 fF} 4330 390 0 0 0.15 0.15 {}
C {capa.sym} 4300 510 0 0 {name=CW9 m=1 value=16f device="wire load"}
C {lab_pin.sym} 4300 480 0 0 {name=lw17 sig_type=std_logic lab=bias_high}
C {lab_pin.sym} 4300 540 0 0 {name=lw18 sig_type=std_logic lab=vss}
T {16 fF: 100 um from the divider to four gate resistors at 0.15 fF/um, x3.2 on 5 fF; negligible beside CDH's 4 pF} 4330 500 0 0 0.15 0.15 {}
C {capa.sym} 4300 620 0 0 {name=CW10 m=1 value=16f device="wire load"}
C {lab_pin.sym} 4300 590 0 0 {name=lw19 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} 4300 650 0 0 {name=lw20 sig_type=std_logic lab=vss}
T {16 fF: as bias_high at 0.15 fF/um, x3.2 on 5 fF; negligible beside CDM's 4 pF} 4330 610 0 0 0.15 0.15 {}
