v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
c2c.sch  CML-to-CMOS clock buffer
============================================================} 0 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -350 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -350 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 240 -350 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 360 -350 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 480 -350 0 0 {name=p5 lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ca model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ga}
T {60 fF: about two thirds of the divider swing on the gate} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=Ra w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l3 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 250 30 0 0 {name=l4 sig_type=std_logic lab=ga}
T {26 kohm: bias settles within 2 ns} 190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1a l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.765p as=1.53p pd=2.93u ps=5.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {4.5 um: gain at ss and -40 C over the wire loads} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP1a l=0.13u w=6.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.148p as=2.295p pd=4.055u ps=8.11u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 0 0 0 {name=l10 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 770 30 0 0 {name=l11 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 770 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {6.75 um: p/n 1.5, trip near vdd/2} 690 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2a l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.646p as=1.292p pd=2.58u ps=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l13 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {3.8 um: gain at ss and -40 C over the wire loads} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MP2a l=0.13u w=5.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.969p as=1.938p pd=3.53u ps=7.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l18 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l19 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {5.7 um: p/n 1.5 as stage 1} 1190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3a l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.51p as=1.02p pd=2.18u ps=4.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {3 um: fan-out 1.7, holds the cross pair} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=MP3a l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.765p as=1.53p pd=2.93u ps=5.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 300 0 0 {name=l26 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 270 330 0 0 {name=l27 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 270 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {4.5 um: p/n 1.5 as stage 1} 190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN4a l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.85p as=1.7p pd=3.18u ps=6.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 sig_type=std_logic lab=s4a}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {5 um: fan-out 1.7, full swing} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MP4a l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.275p as=2.55p pd=4.43u ps=8.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 300 0 0 {name=l34 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 770 330 0 0 {name=l35 sig_type=std_logic lab=s4a}
C {devices/lab_pin.sym} 770 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {7.5 um: p/n 1.5 as stage 1} 690 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN5a l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=2.04p pd=5.36u ps=8.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 300 0 0 {name=l38 sig_type=std_logic lab=s4a}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {8 um: 65 ps edge into 100 fF} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 300 0 0 {name=MP5a l=0.13u w=13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.21p as=3.315p pd=7.86u ps=11.79u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l42 sig_type=std_logic lab=s4a}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {13 um: duty centred at 1.6 GHz} 1190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cb model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l45 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l46 sig_type=std_logic lab=gb}
T {60 fF: about two thirds of the divider swing on the gate} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 600 0 0 {name=Rb w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 570 0 0 {name=l47 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 250 630 0 0 {name=l48 sig_type=std_logic lab=gb}
T {26 kohm: bias settles within 2 ns} 190 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MN1b l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.765p as=1.53p pd=2.93u ps=5.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 570 0 0 {name=l49 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 480 600 0 0 {name=l50 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 520 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {4.5 um: gain at ss and -40 C over the wire loads} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MP1b l=0.13u w=6.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.148p as=2.295p pd=4.055u ps=8.11u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 600 0 0 {name=l54 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 770 630 0 0 {name=l55 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 770 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {6.75 um: p/n 1.5, trip near vdd/2} 690 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN2b l=0.13u w=3.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.646p as=1.292p pd=2.58u ps=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l57 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {3.8 um: gain at ss and -40 C over the wire loads} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=MP2b l=0.13u w=5.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.969p as=1.938p pd=3.53u ps=7.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l62 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l63 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {5.7 um: p/n 1.5 as stage 1} 1190 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN3b l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.51p as=1.02p pd=2.18u ps=4.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 870 0 0 {name=l65 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l68 sig_type=std_logic lab=vss}
T {3 um: fan-out 1.7, holds the cross pair} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=MP3b l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.765p as=1.53p pd=2.93u ps=5.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 870 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 900 0 0 {name=l70 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 270 930 0 0 {name=l71 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 270 900 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {4.5 um: p/n 1.5 as stage 1} 190 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MN4b l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.85p as=1.7p pd=3.18u ps=6.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 870 0 0 {name=l73 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 480 900 0 0 {name=l74 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 520 930 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 900 0 0 {name=l76 sig_type=std_logic lab=vss}
T {5 um: fan-out 1.7, full swing} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 900 0 0 {name=MP4b l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.275p as=2.55p pd=4.43u ps=8.86u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 870 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 900 0 0 {name=l78 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 770 930 0 0 {name=l79 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 770 900 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {7.5 um: p/n 1.5 as stage 1} 690 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN5b l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=2.04p pd=5.36u ps=8.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l81 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 980 900 0 0 {name=l82 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l84 sig_type=std_logic lab=vss}
T {copy of the a driver, balances the load} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=MP5b l=0.13u w=13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.21p as=3.315p pd=7.86u ps=11.79u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 870 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 900 0 0 {name=l86 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 1270 930 0 0 {name=l87 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1270 900 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {copy of the a driver} 1190 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNXa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {0.5 um: weak, keeps halves complementary} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MPXa l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.255p as=0.255p pd=1.43u ps=1.43u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 1170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l94 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 270 1230 0 0 {name=l95 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 270 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {0.75 um: weak, p/n 1.5} 190 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNXb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l97 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l98 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {0.5 um: weak, keeps halves complementary} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=MPXb l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.255p as=0.255p pd=1.43u ps=1.43u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 1170 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l102 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 770 1230 0 0 {name=l103 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 770 1200 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {0.75 um: weak, p/n 1.5} 690 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1200 0 0 {name=Cw1 m=1 value=7.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l105 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l106 sig_type=std_logic lab=vss}
T {7.5 fF: div2 outp, 29.0 fF over 116 um,
x0.26 for 30 um from 4 drain strips to the edge} 940 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 1200 0 0 {name=Cw2 m=1 value=4.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1250 1170 0 0 {name=l107 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1250 1230 0 0 {name=l108 sig_type=std_logic lab=vss}
T {4.4 fF: div2 outp, 29.0 fF over 116 um,
x0.15 for 17 um over 4 drain strips} 1190 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=Cwa3 m=1 value=4.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l109 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l110 sig_type=std_logic lab=vss}
T {4.4 fF: div2 ckp, 11.8 fF over 67 um,
x0.37 for 25 um from the coupling cap to 4 gates} -60 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 1500 0 0 {name=Cwa4 m=1 value=3.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 250 1470 0 0 {name=l111 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 250 1530 0 0 {name=l112 sig_type=std_logic lab=vss}
T {3.5 fF: div2 ckp, 11.8 fF over 67 um,
x0.3 for 20 um from 2 drains to the next coupling cap} 190 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1500 0 0 {name=Cwa5 m=1 value=7.8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l113 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l114 sig_type=std_logic lab=vss}
T {7.8 fF: div2 mn, 31.3 fF over 141 um,
x0.25 for 35 um over 11 drains and gates} 440 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 1500 0 0 {name=Cwa6 m=1 value=7.2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 750 1470 0 0 {name=l115 sig_type=std_logic lab=s3a}
C {devices/lab_pin.sym} 750 1530 0 0 {name=l116 sig_type=std_logic lab=vss}
T {7.2 fF: div2 mn, 31.3 fF over 141 um,
x0.23 for 33 um over 10 drains and gates} 690 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1500 0 0 {name=Cwa7 m=1 value=8.8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l117 sig_type=std_logic lab=s4a}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l118 sig_type=std_logic lab=vss}
T {8.8 fF: div2 mn, 31.3 fF over 141 um,
x0.28 for 40 um to 8 driver gate fingers} 940 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 1500 0 0 {name=Cwb3 m=1 value=4.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1250 1470 0 0 {name=l119 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1250 1530 0 0 {name=l120 sig_type=std_logic lab=vss}
T {4.4 fF: div2 ckp, 11.8 fF over 67 um,
x0.37 for 25 um from the coupling cap to 4 gates} 1190 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cwb4 m=1 value=3.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l121 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l122 sig_type=std_logic lab=vss}
T {3.5 fF: div2 ckp, 11.8 fF over 67 um,
x0.3 for 20 um from 2 drains to the next coupling cap} -60 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 1800 0 0 {name=Cwb5 m=1 value=7.8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 250 1770 0 0 {name=l123 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 250 1830 0 0 {name=l124 sig_type=std_logic lab=vss}
T {7.8 fF: div2 mn, 31.3 fF over 141 um,
x0.25 for 35 um over 11 drains and gates} 190 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1800 0 0 {name=Cwb6 m=1 value=7.2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l125 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l126 sig_type=std_logic lab=vss}
T {7.2 fF: div2 mn, 31.3 fF over 141 um,
x0.23 for 33 um over 10 drains and gates} 440 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 1800 0 0 {name=Cwb7 m=1 value=8.8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 750 1770 0 0 {name=l127 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 750 1830 0 0 {name=l128 sig_type=std_logic lab=vss}
T {8.8 fF: div2 mn, 31.3 fF over 141 um,
x0.28 for 40 um to 8 driver gate fingers} 690 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C2a model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l129 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l130 sig_type=std_logic lab=g2a}
T {60 fF: stage 2 at its own trip point} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 2100 0 0 {name=R2a w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 2070 0 0 {name=l131 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 250 2130 0 0 {name=l132 sig_type=std_logic lab=g2a}
T {26 kohm: bias settles within 2 ns} 190 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2100 0 0 {name=C2b model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2070 0 0 {name=l133 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 500 2130 0 0 {name=l134 sig_type=std_logic lab=g2b}
T {matches C2a} 440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 2100 0 0 {name=R2b w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 2070 0 0 {name=l135 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 750 2130 0 0 {name=l136 sig_type=std_logic lab=g2b}
T {26 kohm: bias settles within 2 ns} 690 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2100 0 0 {name=Cwa8 m=1 value=4.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l137 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=l138 sig_type=std_logic lab=vss}
T {4.4 fF: div2 ckp, 11.8 fF over 67 um,
x0.37 for 25 um from the coupling cap to 4 gates} 940 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 2100 0 0 {name=Cwb8 m=1 value=4.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1250 2070 0 0 {name=l139 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1250 2130 0 0 {name=l140 sig_type=std_logic lab=vss}
T {4.4 fF: div2 ckp, 11.8 fF over 67 um,
x0.37 for 25 um from the coupling cap to 4 gates} 1190 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNYa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l141 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l142 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l144 sig_type=std_logic lab=vss}
T {0.5 um: weak, halves slice on their difference} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2400 0 0 {name=MPYa l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.255p as=0.255p pd=1.43u ps=1.43u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 2370 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 2400 0 0 {name=l146 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 270 2430 0 0 {name=l147 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 270 2400 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {0.75 um: weak, p/n 1.5} 190 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MNYb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l149 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l150 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l152 sig_type=std_logic lab=vss}
T {0.5 um: weak, halves slice on their difference} 440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2400 0 0 {name=MPYb l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.255p as=0.255p pd=1.43u ps=1.43u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 2370 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 2400 0 0 {name=l154 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 770 2430 0 0 {name=l155 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 770 2400 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {0.75 um: weak, p/n 1.5} 690 2450 0 0 0.2 0.2 {}
