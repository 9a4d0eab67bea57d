v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
band_bank.sch            Five-bit switched cap_cmim band bank
============================================================} -400 -900 0 0 0.3 0.3 {}
T {Junction areas follow the kit's own rule of 0.34 um end and 0.38 um shared diffusion.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=outp}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=b4}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=b3}
C {ipin.sym} -400 -440 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=b0}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=vss}
T {bit 0} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CP0 model=cap_cmim w=5.63e-6 l=5.63e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 -570 0 0 {name=l13 sig_type=std_logic lab=plate0p}
T {5.63 um square, 48 fF: 1 LSB, about 19 MHz near 3.2 GHz} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CN0 model=cap_cmim w=5.63e-6 l=5.63e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -370 0 0 {name=l17 sig_type=std_logic lab=plate0n}
T {matches CP0} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MS0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.140p as=2.040p pd=6.76u ps=13.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -530 2 0 {name=l20 sig_type=std_logic lab=plate0p}
C {lab_pin.sym} 280 -500 0 0 {name=l21 sig_type=std_logic lab=b0}
C {lab_pin.sym} 320 -470 2 0 {name=l22 sig_type=std_logic lab=plate0n}
C {lab_pin.sym} 320 -500 2 0 {name=l23 sig_type=std_logic lab=vss}
T {6 um: 108 ohm on at tt, Q of the on bit near 20} 360 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MDP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.170p as=0.170p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -280 2 0 {name=l26 sig_type=std_logic lab=plate0p}
C {lab_pin.sym} 280 -250 0 0 {name=l27 sig_type=std_logic lab=b0}
C {lab_pin.sym} 320 -220 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -250 2 0 {name=l29 sig_type=std_logic lab=vss}
T {0.5 um: holds the plate at vss when on, small to keep the off capacitance low} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MDN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.170p as=0.170p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -130 2 0 {name=l32 sig_type=std_logic lab=plate0n}
C {lab_pin.sym} 280 -100 0 0 {name=l33 sig_type=std_logic lab=b0}
C {lab_pin.sym} 320 -70 2 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -100 2 0 {name=l35 sig_type=std_logic lab=vss}
T {matches MDP0} 360 -110 0 0 0.2 0.2 {}
T {bit 1} 900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=CP1 model=cap_cmim w=7.95e-6 l=7.95e-6 spiceprefix=X m=1}
C {lab_pin.sym} 900 -630 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 -570 0 0 {name=l40 sig_type=std_logic lab=plate1p}
T {7.95 um square, 95 fF: 2 LSB, about 38 MHz near 3.2 GHz} 940 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CN1 model=cap_cmim w=7.95e-6 l=7.95e-6 spiceprefix=X m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -370 0 0 {name=l44 sig_type=std_logic lab=plate1n}
T {matches CP1} 940 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MS1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.280p as=3.180p pd=13.52u ps=20.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -530 2 0 {name=l47 sig_type=std_logic lab=plate1p}
C {lab_pin.sym} 1180 -500 0 0 {name=l48 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -470 2 0 {name=l49 sig_type=std_logic lab=plate1n}
C {lab_pin.sym} 1220 -500 2 0 {name=l50 sig_type=std_logic lab=vss}
T {12 um: 54 ohm on at tt, Q of the on bit near 20} 1260 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=MDP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.170p as=0.170p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -280 2 0 {name=l53 sig_type=std_logic lab=plate1p}
C {lab_pin.sym} 1180 -250 0 0 {name=l54 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -220 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -250 2 0 {name=l56 sig_type=std_logic lab=vss}
T {0.5 um: holds the plate at vss when on, small to keep the off capacitance low} 1260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.170p as=0.170p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -130 2 0 {name=l59 sig_type=std_logic lab=plate1n}
C {lab_pin.sym} 1180 -100 0 0 {name=l60 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -70 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 2 0 {name=l62 sig_type=std_logic lab=vss}
T {matches MDP1} 1260 -110 0 0 0.2 0.2 {}
T {bit 2} 1800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -600 0 0 {name=CP2 model=cap_cmim w=11.25e-6 l=11.25e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1800 -630 0 0 {name=l66 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1800 -570 0 0 {name=l67 sig_type=std_logic lab=plate2p}
T {11.25 um square, 190 fF: 4 LSB, about 76 MHz near 3.2 GHz} 1840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CN2 model=cap_cmim w=11.25e-6 l=11.25e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l70 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1800 -370 0 0 {name=l71 sig_type=std_logic lab=plate2n}
T {matches CP2} 1840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=MS2 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.560p as=5.460p pd=27.04u ps=33.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 -530 2 0 {name=l74 sig_type=std_logic lab=plate2p}
C {lab_pin.sym} 2080 -500 0 0 {name=l75 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2120 -470 2 0 {name=l76 sig_type=std_logic lab=plate2n}
C {lab_pin.sym} 2120 -500 2 0 {name=l77 sig_type=std_logic lab=vss}
T {24 um: 27 ohm on at tt, Q of the on bit near 20} 2160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -250 0 0 {name=MDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.340p as=0.340p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 -280 2 0 {name=l80 sig_type=std_logic lab=plate2p}
C {lab_pin.sym} 2080 -250 0 0 {name=l81 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2120 -220 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -250 2 0 {name=l83 sig_type=std_logic lab=vss}
T {1 um: holds the plate at vss when on, small to keep the off capacitance low} 2160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.340p as=0.340p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 -130 2 0 {name=l86 sig_type=std_logic lab=plate2n}
C {lab_pin.sym} 2080 -100 0 0 {name=l87 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2120 -70 2 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -100 2 0 {name=l89 sig_type=std_logic lab=vss}
T {matches MDP2} 2160 -110 0 0 0.2 0.2 {}
T {bit 3} 2700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -600 0 0 {name=CP3 model=cap_cmim w=15.9e-6 l=15.9e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2700 -630 0 0 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 -570 0 0 {name=l94 sig_type=std_logic lab=plate3p}
T {15.9 um square, 379 fF: 8 LSB, about 152 MHz near 3.2 GHz} 2740 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -400 0 0 {name=CN3 model=cap_cmim w=15.9e-6 l=15.9e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2700 -430 0 0 {name=l97 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 -370 0 0 {name=l98 sig_type=std_logic lab=plate3n}
T {matches CP3} 2740 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -500 0 0 {name=MS3 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.120p as=10.020p pd=54.08u ps=60.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -530 2 0 {name=l101 sig_type=std_logic lab=plate3p}
C {lab_pin.sym} 2980 -500 0 0 {name=l102 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3020 -470 2 0 {name=l103 sig_type=std_logic lab=plate3n}
C {lab_pin.sym} 3020 -500 2 0 {name=l104 sig_type=std_logic lab=vss}
T {48 um: 13 ohm on at tt, Q of the on bit near 20} 3060 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -250 0 0 {name=MDP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.680p as=0.680p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -280 2 0 {name=l107 sig_type=std_logic lab=plate3p}
C {lab_pin.sym} 2980 -250 0 0 {name=l108 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3020 -220 2 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -250 2 0 {name=l110 sig_type=std_logic lab=vss}
T {2 um: holds the plate at vss when on, small to keep the off capacitance low} 3060 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MDN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.680p as=0.680p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -130 2 0 {name=l113 sig_type=std_logic lab=plate3n}
C {lab_pin.sym} 2980 -100 0 0 {name=l114 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3020 -70 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -100 2 0 {name=l116 sig_type=std_logic lab=vss}
T {matches MDP3} 3060 -110 0 0 0.2 0.2 {}
T {bit 4} 3600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -600 0 0 {name=CP4 model=cap_cmim w=22.5e-6 l=22.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 3600 -630 0 0 {name=l120 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3600 -570 0 0 {name=l121 sig_type=std_logic lab=plate4p}
T {22.5 um square, 759 fF: 16 LSB, about 304 MHz near 3.2 GHz} 3640 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -400 0 0 {name=CN4 model=cap_cmim w=22.5e-6 l=22.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 3600 -430 0 0 {name=l124 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3600 -370 0 0 {name=l125 sig_type=std_logic lab=plate4n}
T {matches CP4} 3640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -500 0 0 {name=MS4 l=0.13u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=18.240p as=19.140p pd=108.16u ps=114.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3920 -530 2 0 {name=l128 sig_type=std_logic lab=plate4p}
C {lab_pin.sym} 3880 -500 0 0 {name=l129 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3920 -470 2 0 {name=l130 sig_type=std_logic lab=plate4n}
C {lab_pin.sym} 3920 -500 2 0 {name=l131 sig_type=std_logic lab=vss}
T {96 um: 7 ohm on at tt, Q of the on bit near 20} 3960 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -250 0 0 {name=MDP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.360p as=1.360p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3920 -280 2 0 {name=l134 sig_type=std_logic lab=plate4p}
C {lab_pin.sym} 3880 -250 0 0 {name=l135 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3920 -220 2 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -250 2 0 {name=l137 sig_type=std_logic lab=vss}
T {4 um: holds the plate at vss when on, small to keep the off capacitance low} 3960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -100 0 0 {name=MDN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.360p as=1.360p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3920 -130 2 0 {name=l140 sig_type=std_logic lab=plate4n}
C {lab_pin.sym} 3880 -100 0 0 {name=l141 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3920 -70 2 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -100 2 0 {name=l143 sig_type=std_logic lab=vss}
T {matches MDP4} 3960 -110 0 0 0.2 0.2 {}
T {fixed capacitance} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CF model=cap_cmim w=19.2e-6 l=19.2e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 170 0 0 {name=l147 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 230 0 0 {name=l148 sig_type=std_logic lab=outn}
T {19.2 um square, 553 fF differential: centres the coverage on 3.2 GHz with the wire loads (21 um left the top at 3.43 GHz at tt)} 40 190 0 0 0.2 0.2 {}
T {Wire loads} 4520 -630 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 4520 -580 0 0 0.15 0.15 {}
C {capa.sym} 4520 -370 0 0 {name=Cw_plate0p m=1 value=6f device="wire load"}
C {lab_pin.sym} 4520 -400 0 0 {name=lw1 sig_type=std_logic lab=plate0p}
C {lab_pin.sym} 4520 -340 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {6 fF: switch and dummy strips and the route to CP0, 16.5 um, CP0's bottom plate at 0.21 fF/um, new} 4550 -380 0 0 0.15 0.15 {}
C {capa.sym} 4520 -260 0 0 {name=Cw_plate0n m=1 value=6f device="wire load"}
C {lab_pin.sym} 4520 -290 0 0 {name=lw3 sig_type=std_logic lab=plate0n}
C {lab_pin.sym} 4520 -230 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {6 fF: as plate0p at 0.21 fF/um, new} 4550 -270 0 0 0.15 0.15 {}
C {capa.sym} 4520 -150 0 0 {name=Cw_plate1p m=1 value=7f device="wire load"}
C {lab_pin.sym} 4520 -180 0 0 {name=lw5 sig_type=std_logic lab=plate1p}
C {lab_pin.sym} 4520 -120 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {7 fF: strips and route 24 um, CP1's bottom plate at 0.21 fF/um, new} 4550 -160 0 0 0.15 0.15 {}
C {capa.sym} 4520 -40 0 0 {name=Cw_plate1n m=1 value=7f device="wire load"}
C {lab_pin.sym} 4520 -70 0 0 {name=lw7 sig_type=std_logic lab=plate1n}
C {lab_pin.sym} 4520 -10 0 0 {name=lw8 sig_type=std_logic lab=vss}
T {7 fF: as plate1p at 0.21 fF/um, new} 4550 -50 0 0 0.15 0.15 {}
C {capa.sym} 4520 70 0 0 {name=Cw_plate2p m=1 value=10f device="wire load"}
C {lab_pin.sym} 4520 40 0 0 {name=lw9 sig_type=std_logic lab=plate2p}
C {lab_pin.sym} 4520 100 0 0 {name=lw10 sig_type=std_logic lab=vss}
T {10 fF: strips and route 39.5 um, CP2's bottom plate at 0.21 fF/um, new} 4550 60 0 0 0.15 0.15 {}
C {capa.sym} 4520 180 0 0 {name=Cw_plate2n m=1 value=10f device="wire load"}
C {lab_pin.sym} 4520 150 0 0 {name=lw11 sig_type=std_logic lab=plate2n}
C {lab_pin.sym} 4520 210 0 0 {name=lw12 sig_type=std_logic lab=vss}
T {10 fF: as plate2p at 0.21 fF/um, new} 4550 170 0 0 0.15 0.15 {}
C {capa.sym} 4520 290 0 0 {name=Cw_plate3p m=1 value=17f device="wire load"}
C {lab_pin.sym} 4520 260 0 0 {name=lw13 sig_type=std_logic lab=plate3p}
C {lab_pin.sym} 4520 320 0 0 {name=lw14 sig_type=std_logic lab=vss}
T {17 fF: strips and route 68.5 um, CP3's bottom plate at 0.21 fF/um, new} 4550 280 0 0 0.15 0.15 {}
C {capa.sym} 4520 400 0 0 {name=Cw_plate3n m=1 value=17f device="wire load"}
C {lab_pin.sym} 4520 370 0 0 {name=lw15 sig_type=std_logic lab=plate3n}
C {lab_pin.sym} 4520 430 0 0 {name=lw16 sig_type=std_logic lab=vss}
T {17 fF: as plate3p at 0.21 fF/um, new} 4550 390 0 0 0.15 0.15 {}
C {capa.sym} 4520 510 0 0 {name=Cw_plate4p m=1 value=30f device="wire load"}
C {lab_pin.sym} 4520 480 0 0 {name=lw17 sig_type=std_logic lab=plate4p}
C {lab_pin.sym} 4520 540 0 0 {name=lw18 sig_type=std_logic lab=vss}
T {30 fF: strips and route 125.5 um, CP4's bottom plate at 0.21 fF/um, new} 4550 500 0 0 0.15 0.15 {}
C {capa.sym} 4520 620 0 0 {name=Cw_plate4n m=1 value=30f device="wire load"}
C {lab_pin.sym} 4520 590 0 0 {name=lw19 sig_type=std_logic lab=plate4n}
C {lab_pin.sym} 4520 650 0 0 {name=lw20 sig_type=std_logic lab=vss}
T {30 fF: as plate4p at 0.21 fF/um, new} 4550 610 0 0 0.15 0.15 {}
