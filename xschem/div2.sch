v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -700 -1000 2700 -1000 {}
T {div2.sch              CML master-slave divide-by-2} -700 -985 0 0 0.5 0.5 {}
L 4 -700 -930 2700 -930 {}
C {iopin.sym} -700 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -520 0 0 {name=p4 lab=inn}
C {opin.sym} -700 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -700 -440 0 0 {name=p6 lab=outn}
C {ipin.sym} -700 -400 0 0 {name=p7 lab=ib_cml}
T {Clock coupling and bias} -400 -820 0 0 0.4 0.4 {}
T {Bottom plates (c1) face the tank, so their substrate capacitance loads the tank and not the clock gates.} -400 -770 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -620 0 0 {name=CCP model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X m=1}
C {lab_pin.sym} -400 -650 0 0 {name=l1 sig_type=std_logic lab=ckp}
C {lab_pin.sym} -400 -590 0 0 {name=l2 sig_type=std_logic lab=inp}
T {75 fF: 80 % of the swing reaches the gates} -360 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -460 0 0 {name=CCN model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X m=1}
C {lab_pin.sym} -400 -490 0 0 {name=l3 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -400 -430 0 0 {name=l4 sig_type=std_logic lab=inn}
T {matches CCP} -360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -620 0 0 {name=RBP w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -650 0 0 {name=l5 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 0 -590 0 0 {name=l6 sig_type=std_logic lab=vcm}
T {4.9 k unit: high-pass near 0.35 GHz} 40 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=RBN w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -490 0 0 {name=l7 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 0 -430 0 0 {name=l8 sig_type=std_logic lab=vcm}
T {matches RBP} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 -620 0 0 {name=RDIV1 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -650 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 -590 0 0 {name=l10 sig_type=std_logic lab=vcm}
T {one unit above vcm} 390 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 -460 0 0 {name=RDIV2 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -490 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 350 -430 0 0 {name=l12 sig_type=std_logic lab=vdiv1}
T {five units below, vcm = 5/6 vdd} 390 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 -460 0 0 {name=RDIV3 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 -490 0 0 {name=l13 sig_type=std_logic lab=vdiv1}
C {lab_pin.sym} 650 -430 0 0 {name=l14 sig_type=std_logic lab=vdiv2}
T {divider unit} 690 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -460 0 0 {name=RDIV4 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -490 0 0 {name=l15 sig_type=std_logic lab=vdiv2}
C {lab_pin.sym} 950 -430 0 0 {name=l16 sig_type=std_logic lab=vdiv3}
T {divider unit} 990 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -460 0 0 {name=RDIV5 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -490 0 0 {name=l17 sig_type=std_logic lab=vdiv3}
C {lab_pin.sym} 1250 -430 0 0 {name=l18 sig_type=std_logic lab=vdiv4}
T {divider unit} 1290 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 -460 0 0 {name=RDIV6 w=0.5e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 -490 0 0 {name=l19 sig_type=std_logic lab=vdiv4}
C {lab_pin.sym} 1550 -430 0 0 {name=l20 sig_type=std_logic lab=vss}
T {divider unit} 1590 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -620 0 0 {name=CVCM model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1250 -650 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1250 -590 0 0 {name=l22 sig_type=std_logic lab=vss}
T {150 fF: holds vcm against clock kickback} 1290 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -620 0 0 {name=MBIAS l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1770 -650 2 0 {name=l23 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1730 -620 0 0 {name=l24 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1770 -590 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -620 2 0 {name=l26 sig_type=std_logic lab=vss}
T {two 2 um fingers against twelve 4 um per tail: above 1:12, since the wider finger carries more} 1900 -630 0 0 0.2 0.2 {}
T {Master latch, transparent on ckp high} -600 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RM1 w=2e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l36 sig_type=std_logic lab=mp}
T {0.89 k: 0.53 V swing at 0.6 mA} -360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RM2 w=2e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 30 0 0 {name=l38 sig_type=std_logic lab=mn}
T {matches the other load} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 160 0 0 {name=MMD1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -380 130 2 0 {name=l39 sig_type=std_logic lab=mn}
C {lab_pin.sym} -420 160 0 0 {name=l40 sig_type=std_logic lab=outn}
C {lab_pin.sym} -380 190 2 0 {name=l41 sig_type=std_logic lab=master_track}
C {lab_pin.sym} -380 160 2 0 {name=l42 sig_type=std_logic lab=vss}
T {16 um: gm/Id near 13 at balance} -250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MMD2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 130 2 0 {name=l43 sig_type=std_logic lab=mp}
C {lab_pin.sym} 80 160 0 0 {name=l44 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 190 2 0 {name=l45 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 120 160 2 0 {name=l46 sig_type=std_logic lab=vss}
T {matches MMD1} 250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MML1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 130 2 0 {name=l47 sig_type=std_logic lab=mn}
C {lab_pin.sym} 580 160 0 0 {name=l48 sig_type=std_logic lab=mp}
C {lab_pin.sym} 620 190 2 0 {name=l49 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 620 160 2 0 {name=l50 sig_type=std_logic lab=vss}
T {as the data pair, hold gain near 2} 750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MML2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 130 2 0 {name=l51 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1080 160 0 0 {name=l52 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1120 190 2 0 {name=l53 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1120 160 2 0 {name=l54 sig_type=std_logic lab=vss}
T {matches MML1} 1250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 320 0 0 {name=MMC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -130 290 2 0 {name=l55 sig_type=std_logic lab=master_track}
C {lab_pin.sym} -170 320 0 0 {name=l56 sig_type=std_logic lab=ckp}
C {lab_pin.sym} -130 350 2 0 {name=l57 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} -130 320 2 0 {name=l58 sig_type=std_logic lab=vss}
T {4 um: light load on the tank} 0 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 320 0 0 {name=MMC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 870 290 2 0 {name=l59 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 830 320 0 0 {name=l60 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 870 350 2 0 {name=l61 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 870 320 2 0 {name=l62 sig_type=std_logic lab=vss}
T {matches MMC1} 1000 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 480 0 0 {name=MMT l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.12p as=9.12p pd=52.56u ps=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 370 450 2 0 {name=l63 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 330 480 0 0 {name=l64 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 370 510 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 480 2 0 {name=l66 sig_type=std_logic lab=vss}
T {twelve 4 um fingers: 0.6 mA} 500 470 0 0 0.2 0.2 {}
T {Slave latch, transparent on ckn high} -600 770 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -400 900 0 0 {name=RS1 w=2e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 870 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 930 0 0 {name=l68 sig_type=std_logic lab=outp}
T {0.89 k: 0.53 V swing at 0.6 mA} -360 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=RS2 w=2e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 930 0 0 {name=l70 sig_type=std_logic lab=outn}
T {matches the other load} 140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1060 0 0 {name=MSD1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -380 1030 2 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} -420 1060 0 0 {name=l72 sig_type=std_logic lab=mp}
C {lab_pin.sym} -380 1090 2 0 {name=l73 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} -380 1060 2 0 {name=l74 sig_type=std_logic lab=vss}
T {16 um: gm/Id near 13 at balance} -250 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=MSD2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 1030 2 0 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 1060 0 0 {name=l76 sig_type=std_logic lab=mn}
C {lab_pin.sym} 120 1090 2 0 {name=l77 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 120 1060 2 0 {name=l78 sig_type=std_logic lab=vss}
T {matches MSD1} 250 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1060 0 0 {name=MSL1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 1030 2 0 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 1060 0 0 {name=l80 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 1090 2 0 {name=l81 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 620 1060 2 0 {name=l82 sig_type=std_logic lab=vss}
T {as the data pair, hold gain near 2} 750 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1060 0 0 {name=MSL2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.04p as=3.64p pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 1030 2 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 1060 0 0 {name=l84 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 1090 2 0 {name=l85 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1120 1060 2 0 {name=l86 sig_type=std_logic lab=vss}
T {matches MSL1} 1250 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 1220 0 0 {name=MSC1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -130 1190 2 0 {name=l87 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} -170 1220 0 0 {name=l88 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -130 1250 2 0 {name=l89 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} -130 1220 2 0 {name=l90 sig_type=std_logic lab=vss}
T {4 um: light load on the tank} 0 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1220 0 0 {name=MSC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 870 1190 2 0 {name=l91 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 830 1220 0 0 {name=l92 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 870 1250 2 0 {name=l93 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 870 1220 2 0 {name=l94 sig_type=std_logic lab=vss}
T {matches MSC1} 1000 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1380 0 0 {name=MST l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.12p as=9.12p pd=52.56u ps=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 370 1350 2 0 {name=l95 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 330 1380 0 0 {name=l96 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 370 1410 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 1380 2 0 {name=l98 sig_type=std_logic lab=vss}
T {twelve 4 um fingers: 0.6 mA} 500 1370 0 0 0.2 0.2 {}
T {Dummy load} 1500 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CDMP model=cap_cmim w=3.4e-6 l=3.4e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l99 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1500 30 0 0 {name=l100 sig_type=std_logic lab=vss}
T {copy of the c2c input, 17 fF} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1850 0 0 0 {name=CDMN model=cap_cmim w=3.4e-6 l=3.4e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1850 -30 0 0 {name=l101 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1850 30 0 0 {name=l102 sig_type=std_logic lab=vss}
T {matches CDMP} 1890 -10 0 0 0.2 0.2 {}
T {Dummy end fingers} 2300 -130 0 0 0.4 0.4 {}
T {Every transistor row ends in an off finger at each side. They are devices here as in the layout, so LVS} 2300 -90 0 0 0.25 0.25 {}
T {matches them one for one, and their junctions load the same nodes in both netlists.} 2300 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 160 0 0 {name=MMDD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 130 2 0 {name=l103 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 2280 160 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 190 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 160 2 0 {name=l106 sig_type=std_logic lab=vss}
T {dummy end fingers, off: data pair} 2450 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 320 0 0 {name=MMLD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 290 2 0 {name=l107 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 2280 320 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 350 2 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 320 2 0 {name=l110 sig_type=std_logic lab=vss}
T {dummy end fingers, off: latch pair} 2450 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 480 0 0 {name=MMCD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 450 2 0 {name=l111 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 2280 480 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 510 2 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 480 2 0 {name=l114 sig_type=std_logic lab=vss}
T {dummy end fingers, off: clock pair} 2450 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 640 0 0 {name=MMTD l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 610 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 640 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 670 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 640 2 0 {name=l118 sig_type=std_logic lab=vss}
T {dummy end fingers, off: tail row} 2450 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1060 0 0 {name=MSDD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 1030 2 0 {name=l119 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 2280 1060 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1090 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1060 2 0 {name=l122 sig_type=std_logic lab=vss}
T {dummy end fingers, off: data pair} 2450 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1220 0 0 {name=MSLD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 1190 2 0 {name=l123 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 2280 1220 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1250 2 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1220 2 0 {name=l126 sig_type=std_logic lab=vss}
T {dummy end fingers, off: latch pair} 2450 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1380 0 0 {name=MSCD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 1350 2 0 {name=l127 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 2280 1380 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1410 2 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1380 2 0 {name=l130 sig_type=std_logic lab=vss}
T {dummy end fingers, off: clock pair} 2450 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1540 0 0 {name=MSTD l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 1510 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1540 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1570 2 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1540 2 0 {name=l134 sig_type=std_logic lab=vss}
T {dummy end fingers, off: tail row} 2450 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1700 0 0 {name=MBD l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 1670 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1700 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1730 2 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1700 2 0 {name=l138 sig_type=std_logic lab=vss}
T {dummy end fingers, off: mirror reference} 2450 1690 0 0 0.2 0.2 {}
