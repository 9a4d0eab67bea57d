v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tail_dac.sch             Oscillator tail current DAC, 32 steps
============================================================} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ib_tail}
C {ipin.sym} -400 120 0 0 {name=p4 lab=a4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=a3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=a2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=a1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=a0}
C {iopin.sym} -400 320 0 0 {name=p9 lab=tail}
T {Junction areas assume 0.34 um of diffusion per finger side, inner diffusions shared.} -400 400 0 0 0.2 0.2 {}
T {MIRROR} 0 -120 0 0 0.3 0.3 {}
T {The unit is one 2 um / 0.5 um finger (12.5 uA from 500 uA in M1). Bits switch their gates, not their drains,
so the whole drop from tail to vss is left to the mirror. Code 16 gives 4.8 mA with tail at
0.75 V, a little above the typical need for 0.8 V peak. The need and ib_tail both rise when hot, so the
calibration lands at code 14 or 15 at tt, ss and ff and at 23 at ss and -40 C, and the wide step is kept for the bands.} 0 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X ad=13.6p as=14.28p pd=53.6u ps=56.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {40 fingers: IC about 4 at 500 uA, a tenth of the mirror gain keeps its flicker off the tail} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X ad=7.48p as=8.16p pd=29.48u ps=32.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 320 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {22 fingers: 0.3 mA at code 0} 360 40 0 0 0.15 0.15 {}
T {BITS} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=0.5u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X ad=6.8p as=6.8p pd=26.8u ps=26.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 210 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 240 0 0 {name=l19 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 20 270 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l21 sig_type=std_logic lab=vss}
T {19 fingers: 1 x 0.26 mA} 60 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=2.72p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 410 0 0 {name=l22 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} -20 440 0 0 {name=l23 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 470 0 0 {name=l24 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 20 440 0 0 {name=l25 sig_type=std_logic lab=vss}
T {pass to mirror gate, 8 um for low channel noise on the bit's gate} 60 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 610 0 0 {name=l26 sig_type=std_logic lab=gate0}
C {lab_pin.sym} -20 640 0 0 {name=l27 sig_type=std_logic lab=a0_n}
C {lab_pin.sym} 20 670 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l29 sig_type=std_logic lab=vss}
T {gate pull-down, DC only} 60 680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 840 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 840 0 0 {name=l30 sig_type=std_logic lab=a0}
C {lab_pin.sym} 40 840 0 0 {name=l31 sig_type=std_logic lab=a0_n}
T {minimum cell, static code} 60 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=M4 l=0.5u w=76u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X ad=12.92p as=13.6p pd=50.92u ps=53.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 210 0 0 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 240 0 0 {name=l33 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 320 270 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l35 sig_type=std_logic lab=vss}
T {38 fingers: 2 x 0.26 mA} 360 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=2.72p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 410 0 0 {name=l36 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 280 440 0 0 {name=l37 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 470 0 0 {name=l38 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 320 440 0 0 {name=l39 sig_type=std_logic lab=vss}
T {pass to mirror gate, 8 um for low channel noise on the bit's gate} 360 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 610 0 0 {name=l40 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 280 640 0 0 {name=l41 sig_type=std_logic lab=a1_n}
C {lab_pin.sym} 320 670 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 640 0 0 {name=l43 sig_type=std_logic lab=vss}
T {gate pull-down, DC only} 360 680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 840 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 840 0 0 {name=l44 sig_type=std_logic lab=a1}
C {lab_pin.sym} 340 840 0 0 {name=l45 sig_type=std_logic lab=a1_n}
T {minimum cell, static code} 360 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M5 l=0.5u w=152u ng=76 m=1 model=sg13_lv_nmos spiceprefix=X ad=25.84p as=26.52p pd=101.8u ps=104.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 210 0 0 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 240 0 0 {name=l47 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 620 270 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l49 sig_type=std_logic lab=vss}
T {76 fingers: 4 x 0.26 mA} 660 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=2.72p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 410 0 0 {name=l50 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 580 440 0 0 {name=l51 sig_type=std_logic lab=a2}
C {lab_pin.sym} 620 470 0 0 {name=l52 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 620 440 0 0 {name=l53 sig_type=std_logic lab=vss}
T {pass to mirror gate, 8 um for low channel noise on the bit's gate} 660 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 610 0 0 {name=l54 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 580 640 0 0 {name=l55 sig_type=std_logic lab=a2_n}
C {lab_pin.sym} 620 670 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 640 0 0 {name=l57 sig_type=std_logic lab=vss}
T {gate pull-down, DC only} 660 680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 840 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 840 0 0 {name=l58 sig_type=std_logic lab=a2}
C {lab_pin.sym} 640 840 0 0 {name=l59 sig_type=std_logic lab=a2_n}
T {minimum cell, static code} 660 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=M6 l=0.5u w=304u ng=152 m=1 model=sg13_lv_nmos spiceprefix=X ad=51.68p as=52.36p pd=203.7u ps=206.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 210 0 0 {name=l60 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 240 0 0 {name=l61 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 920 270 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 240 0 0 {name=l63 sig_type=std_logic lab=vss}
T {152 fingers: 8 x 0.26 mA} 960 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=M11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=2.72p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 410 0 0 {name=l64 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 880 440 0 0 {name=l65 sig_type=std_logic lab=a3}
C {lab_pin.sym} 920 470 0 0 {name=l66 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 920 440 0 0 {name=l67 sig_type=std_logic lab=vss}
T {pass to mirror gate, 8 um for low channel noise on the bit's gate} 960 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 610 0 0 {name=l68 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 880 640 0 0 {name=l69 sig_type=std_logic lab=a3_n}
C {lab_pin.sym} 920 670 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 640 0 0 {name=l71 sig_type=std_logic lab=vss}
T {gate pull-down, DC only} 960 680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 840 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 840 0 0 {name=l72 sig_type=std_logic lab=a3}
C {lab_pin.sym} 940 840 0 0 {name=l73 sig_type=std_logic lab=a3_n}
T {minimum cell, static code} 960 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M7 l=0.5u w=608u ng=304 m=1 model=sg13_lv_nmos spiceprefix=X ad=103.4p as=104p pd=407.4u ps=410u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 210 0 0 {name=l74 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 240 0 0 {name=l75 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1220 270 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l77 sig_type=std_logic lab=vss}
T {304 fingers: 16 x 0.26 mA} 1260 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=2.72p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 410 0 0 {name=l78 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 1180 440 0 0 {name=l79 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1220 470 0 0 {name=l80 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1220 440 0 0 {name=l81 sig_type=std_logic lab=vss}
T {pass to mirror gate, 8 um for low channel noise on the bit's gate} 1260 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 610 0 0 {name=l82 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1180 640 0 0 {name=l83 sig_type=std_logic lab=a4_n}
C {lab_pin.sym} 1220 670 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l85 sig_type=std_logic lab=vss}
T {gate pull-down, DC only} 1260 680 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 840 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 840 0 0 {name=l86 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1240 840 0 0 {name=l87 sig_type=std_logic lab=a4_n}
T {minimum cell, static code} 1260 880 0 0 0.15 0.15 {}
T {Wire loads} 1840 -30 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 1840 20 0 0 0.15 0.15 {}
C {capa.sym} 1840 230 0 0 {name=C1 m=1 value=75f device="wire load"}
C {lab_pin.sym} 1840 200 0 0 {name=lw1 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 1840 260 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {75 fF: diode and mirror gates, drains and switches 364 um at 0.21 fF/um, x3.8 on 20 fF} 1870 220 0 0 0.15 0.15 {}
C {capa.sym} 1840 340 0 0 {name=C2 m=1 value=370f device="wire load"}
C {lab_pin.sym} 1840 310 0 0 {name=lw3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1840 370 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {370 fF: drains of the 611 unit fingers 1683 um, 100 um joining the rows at 0.21 fF/um, x12 on 30 fF} 1870 330 0 0 0.15 0.15 {}
