v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tspc_div16.sch  TSPC divide-by-16 with 800 and 400 MHz taps
============================================================} 0 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -350 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -350 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 240 -350 0 0 {name=p3 lab=in}
C {devices/opin.sym} 360 -350 0 0 {name=p4 lab=out}
C {devices/opin.sym} 480 -350 0 0 {name=p5 lab=tap400}
C {devices/opin.sym} 600 -350 0 0 {name=p6 lab=tap800}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.51p as=0.51p pd=2.18u ps=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1.5 um: series pair, sized for tspc_range at ss} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.51p as=0.51p pd=2.18u ps=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {1.5 um: series pair, sized for tspc_range at ss} 190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 um: sized for tspc_range at ss} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 um: precharge, sized for tspc_range at ss} 690 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 um: evaluate stack} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MN3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1 um: evaluate stack} 1190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1 um: output pull-up} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MN4_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 270 0 0 {name=l29 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 230 300 0 0 {name=l30 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 270 330 0 0 {name=l31 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 270 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1 um: output stack} 190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN5_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 270 0 0 {name=l33 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l34 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1 um: output stack} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MP1_2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.306p as=0.306p pd=1.58u ps=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 300 0 0 {name=l38 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 770 330 0 0 {name=l39 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 770 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {0.9 um: series pair, runs at 800 MHz} 690 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP2_2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.306p as=0.306p pd=1.58u ps=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l41 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l43 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {0.9 um: series pair, runs at 800 MHz} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 300 0 0 {name=MN1_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l45 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l46 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.6 um: runs at 800 MHz} 1190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {0.6 um: precharge, runs at 800 MHz} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=MN2_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 570 0 0 {name=l53 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 230 600 0 0 {name=l54 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 270 630 0 0 {name=l55 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 270 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {0.6 um: evaluate stack} 190 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MN3_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 570 0 0 {name=l57 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 480 600 0 0 {name=l58 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 520 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {0.6 um: evaluate stack} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MP4_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 600 0 0 {name=l62 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 770 630 0 0 {name=l63 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 770 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {0.6 um: output pull-up} 690 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN4_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l65 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l66 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l67 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {0.6 um: output stack} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=MN5_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l69 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l70 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {0.6 um: output stack} 1190 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=xtap1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 900 0 0 {name=l73 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 40 900 0 0 {name=l74 sig_type=std_logic lab=tapb}
T {light load on the divider} -60 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 250 900 0 0 {name=xtap2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 210 900 0 0 {name=l75 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} 290 900 0 0 {name=l76 sig_type=std_logic lab=tap400}
T {drives the counter logic} 190 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MP1_3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 870 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l78 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 520 930 0 0 {name=l79 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 520 900 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {0.6 um: series pair, minimum, 400 MHz} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 900 0 0 {name=MP2_3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 870 0 0 {name=l81 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 730 900 0 0 {name=l82 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 770 930 0 0 {name=l83 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 770 900 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {0.6 um: series pair, minimum, 400 MHz} 690 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l85 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 980 900 0 0 {name=l86 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l88 sig_type=std_logic lab=vss}
T {0.5 um: minimum, 400 MHz} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=MP3_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 870 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 900 0 0 {name=l90 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1270 930 0 0 {name=l91 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1270 900 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {0.5 um: precharge, minimum, 400 MHz} 1190 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l93 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l95 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {0.5 um: evaluate stack} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=MN3_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 1170 0 0 {name=l97 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l98 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 270 1230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {0.5 um: evaluate stack} 190 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP4_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l102 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l103 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {0.5 um: output pull-up} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1200 0 0 {name=MN4_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 1170 0 0 {name=l105 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l106 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 770 1230 0 0 {name=l107 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 770 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {0.5 um: output stack} 690 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MN5_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l109 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l110 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {0.5 um: output stack} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1200 0 0 {name=MP1_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 1170 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 1200 0 0 {name=l114 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1270 1230 0 0 {name=l115 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1270 1200 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {0.6 um: series pair, minimum, 200 MHz} 1190 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP2_4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.204p as=0.204p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l117 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l118 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l119 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {0.6 um: series pair, minimum, 200 MHz} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=MN1_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 1470 0 0 {name=l121 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l122 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 270 1530 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 1500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {0.5 um: minimum, 200 MHz} 190 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=MP3_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l126 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l127 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {0.5 um: precharge, minimum, 200 MHz} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=MN2_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 770 1470 0 0 {name=l129 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l130 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 770 1530 0 0 {name=l131 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 770 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
T {0.5 um: evaluate stack} 690 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MN3_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l133 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l134 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {0.5 um: evaluate stack} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1500 0 0 {name=MP4_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1270 1470 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 1500 0 0 {name=l138 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 1270 1530 0 0 {name=l139 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1270 1500 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {0.5 um: output pull-up} 1190 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN4_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l141 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l142 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l143 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l144 sig_type=std_logic lab=vss}
T {0.5 um: output stack} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1800 0 0 {name=MN5_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.18u ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 270 1770 0 0 {name=l145 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 230 1800 0 0 {name=l146 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 270 1830 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 1800 0 0 {name=l148 sig_type=std_logic lab=vss}
T {0.5 um: output stack} 190 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 1800 0 0 {name=xout1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 460 1800 0 0 {name=l149 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l150 sig_type=std_logic lab=outb}
T {light load on the divider} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 750 1800 0 0 {name=xout2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 710 1800 0 0 {name=l151 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 790 1800 0 0 {name=l152 sig_type=std_logic lab=out}
T {drives the pfd clock pin} 690 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1800 0 0 {name=Cw1 m=1 value=6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l153 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l154 sig_type=std_logic lab=vss}
T {6 fF: div2 ckp, 11.8 fF over 67 um,
x0.52 for 35 um from c2c to 4 gates} 940 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 1800 0 0 {name=Cw2 m=1 value=6.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1250 1770 0 0 {name=l155 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1250 1830 0 0 {name=l156 sig_type=std_logic lab=vss}
T {6.5 fF: div2 mn, 31.3 fF over 141 um,
x0.21 for 30 um to 7 gates over two stages} 1190 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2100 0 0 {name=Cw3 m=1 value=6.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l157 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l158 sig_type=std_logic lab=vss}
T {6.5 fF: div2 mn, 31.3 fF over 141 um,
x0.21 for 30 um to 7 gates over two stages} -60 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 2100 0 0 {name=Cw4 m=1 value=6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 250 2070 0 0 {name=l159 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 250 2130 0 0 {name=l160 sig_type=std_logic lab=vss}
T {6 fF: div2 mn, 31.3 fF over 141 um,
x0.19 for 27 um to 6 gates over two stages} 190 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2100 0 0 {name=Cw5 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 2070 0 0 {name=l161 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 500 2130 0 0 {name=l162 sig_type=std_logic lab=vss}
T {4 fF: div2 mn, 31.3 fF over 141 um,
x0.13 for 18 um to 3 gates} 440 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 2100 0 0 {name=Cw6 m=1 value=2.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 750 2070 0 0 {name=l163 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 750 2130 0 0 {name=l164 sig_type=std_logic lab=vss}
T {2.4 fF: div2 master_hold, 12.5 fF over 53 um,
x0.19 for 10 um inside the stage} 690 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2100 0 0 {name=Cw7 m=1 value=2.9f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l165 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=l166 sig_type=std_logic lab=vss}
T {2.9 fF: div2 master_hold, 12.5 fF over 53 um,
x0.23 for 12 um inside the stage} 940 2150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2400 0 0 {name=xtap3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 2400 0 0 {name=l167 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 40 2400 0 0 {name=l168 sig_type=std_logic lab=tap8b}
T {smallest kit inverter: adds 1.9 um of gate to the 5.2 um on q1} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 250 2400 0 0 {name=xtap4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 210 2400 0 0 {name=l169 sig_type=std_logic lab=tap8b}
C {devices/lab_pin.sym} 290 2400 0 0 {name=l170 sig_type=std_logic lab=tap800}
T {as xtap2, so the two taps' delays agree within 13 ps} 190 2450 0 0 0.2 0.2 {}

C {devices/capa.sym} 500 2400 0 0 {name=Cw8 m=1 value=1.9f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l171 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l172 sig_type=std_logic lab=vss}
T {1.9 fF: div2 master_hold, 12.5 fF over 53 um,
x0.15 for 8 um inside the stage} 440 2450 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 2400 0 0 {name=Cw9 m=1 value=2.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 750 2370 0 0 {name=l173 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 750 2430 0 0 {name=l174 sig_type=std_logic lab=vss}
T {2.4 fF: div2 master_hold, 12.5 fF over 53 um,
x0.19 for 10 um inside the stage} 690 2450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2400 0 0 {name=Cw10 m=1 value=1.9f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l175 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l176 sig_type=std_logic lab=vss}
T {1.9 fF: div2 master_hold, 12.5 fF over 53 um,
x0.15 for 8 um inside the stage} 940 2450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 2400 0 0 {name=Cw11 m=1 value=2.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1250 2370 0 0 {name=l177 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1250 2430 0 0 {name=l178 sig_type=std_logic lab=vss}
T {2.4 fF: div2 master_hold, 12.5 fF over 53 um,
x0.19 for 10 um inside the stage} 1190 2450 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2700 0 0 {name=Cw12 m=1 value=1.9f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l179 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l180 sig_type=std_logic lab=vss}
T {1.9 fF: div2 master_hold, 12.5 fF over 53 um,
x0.15 for 8 um inside the stage} -60 2750 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 2700 0 0 {name=Cw13 m=1 value=2.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 250 2670 0 0 {name=l181 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 250 2730 0 0 {name=l182 sig_type=std_logic lab=vss}
T {2.4 fF: div2 master_hold, 12.5 fF over 53 um,
x0.19 for 10 um inside the stage} 190 2750 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2700 0 0 {name=Cw14 m=1 value=1.1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l183 sig_type=std_logic lab=tap8b}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l184 sig_type=std_logic lab=vss}
T {1.1 fF: div2 master_hold, 12.5 fF over 53 um,
x0.09 for 5 um between kit inverters} 440 2750 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 2700 0 0 {name=Cw15 m=1 value=1.1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 750 2670 0 0 {name=l185 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} 750 2730 0 0 {name=l186 sig_type=std_logic lab=vss}
T {1.1 fF: div2 master_hold, 12.5 fF over 53 um,
x0.09 for 5 um between kit inverters} 690 2750 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2700 0 0 {name=Cw16 m=1 value=1.1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l187 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l188 sig_type=std_logic lab=vss}
T {1.1 fF: div2 master_hold, 12.5 fF over 53 um,
x0.09 for 5 um between kit inverters} 940 2750 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 2700 0 0 {name=Cw17 m=1 value=7f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1250 2670 0 0 {name=l189 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1250 2730 0 0 {name=l190 sig_type=std_logic lab=vss}
T {7 fF: div2 ckp, 11.8 fF over 67 um,
x0.6 for 40 um to the pfd} 1190 2750 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=Cw18 m=1 value=14f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l191 sig_type=std_logic lab=tap400}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l192 sig_type=std_logic lab=vss}
T {14 fF: div2 ckp, 11.8 fF over 67 um,
x1.2 for 80 um to the counter logic} -60 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 3000 0 0 {name=Cw19 m=1 value=14f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 250 2970 0 0 {name=l193 sig_type=std_logic lab=tap800}
C {devices/lab_pin.sym} 250 3030 0 0 {name=l194 sig_type=std_logic lab=vss}
T {14 fF: div2 ckp, 11.8 fF over 67 um,
x1.2 for 80 um to the counter logic} 190 3050 0 0 0.2 0.2 {}