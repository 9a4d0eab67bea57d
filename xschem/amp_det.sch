v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
amp_det.sch  tank amplitude detector and comparator
============================================================} 0 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -350 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -350 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 240 -350 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} 360 -350 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 480 -350 0 0 {name=p5 lab=ib_cmp}
C {devices/ipin.sym} 600 -350 0 0 {name=p6 lab=clk}
C {devices/opin.sym} 720 -350 0 0 {name=p7 lab=cmp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.04p as=2.04p pd=14u ps=14u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {20 uA diode, L 1 um for matching} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=vref}
T {5.2 kohm, vref 50 mV under vdd} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5u l=29.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=vb}
T {15.4 kohm, sets the trip swing} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R3 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {98.8 kohm, 10 uA chain, vb 0.83 vdd} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CV1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {150 fF, quiet reference} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CV2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {150 fF, sinks 2nd harmonic} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CCP model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l16 sig_type=std_logic lab=xp}
T {19.4 fF: with the 7 fF wire on xp the attenuation stays 0.45, tank load near 11 fF} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CDP model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l17 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 300 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {11.8 fF, 0.46 attenuation with CC} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RBP w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l19 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 600 330 0 0 {name=l20 sig_type=std_logic lab=vb}
T {15.6 kohm, corner near 350 MHz} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CCN model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 330 0 0 {name=l22 sig_type=std_logic lab=xn}
T {matches CCP} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CDN model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l23 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l24 sig_type=std_logic lab=vss}
T {11.8 fF, 0.46 attenuation with CC} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RBN w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l26 sig_type=std_logic lab=vb}
T {15.6 kohm, corner near 350 MHz} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 570 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l28 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l29 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 20 600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {2 um, weak inversion at 1 uA} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 570 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l32 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 320 630 0 0 {name=l33 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 320 600 0 0 {name=l34 sig_type=std_logic lab=vss}
T {2 um, weak inversion at 1 uA} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CH1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l35 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 600 630 0 0 {name=l36 sig_type=std_logic lab=vss}
T {96 fF hold, 1 mV ripple} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 570 0 0 {name=l37 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 880 600 0 0 {name=l38 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 920 630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {2 uA bleed, 1/10 of MB} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l42 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l43 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {copy of MDP} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l46 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l47 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {copy of MDN} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CH2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l49 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 0 930 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matches CH1} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MSR l=1u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=5.36u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 870 0 0 {name=l51 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 280 900 0 0 {name=l52 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 320 930 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 900 0 0 {name=l54 sig_type=std_logic lab=vss}
T {6 uA, 3x bleed, flat over temperature} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MT l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.04p as=2.04p pd=14u ps=14u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 870 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 900 0 0 {name=l56 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 620 930 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l58 sig_type=std_logic lab=vss}
T {20 uA tail, copy of MB} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MIP l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 870 0 0 {name=l59 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 880 900 0 0 {name=l60 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 920 930 0 0 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 900 0 0 {name=l62 sig_type=std_logic lab=vss}
T {L 0.5 um for low offset} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MIN l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=1.36p pd=4.68u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l63 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l64 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l66 sig_type=std_logic lab=vss}
T {L 0.5 um for low offset} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MLD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l68 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l69 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {10 uA mirror load} 1440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MLO l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l72 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l73 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {10 uA mirror load} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l76 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l77 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {copy of MLO, 10 uA} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN2 l=1u w=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.13p as=1.13p pd=8.03u ps=8.03u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l79 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l80 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {10 uA, half of MB} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 1200 0 0 {name=XB VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l83 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l84 sig_type=std_logic lab=dq}
T {squares up o2} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1200 0 0 {name=XF VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1110 1180 0 0 {name=l85 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1110 1200 0 0 {name=l86 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 1110 1220 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1290 1180 0 0 {name=l88 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1290 1200 0 0 {name=l89 sig_type=std_logic lab=cmp_n}
T {samples on clk rise} 1140 1250 0 0 0.2 0.2 {}
T {Wire loads} 2120 -350 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 2120 -300 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 -90 0 0 {name=CW1 m=1 value=7f device="wire load"}
C {devices/lab_pin.sym} 2120 -120 0 0 {name=lw1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2120 -60 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {7 fF: 40 um branch from the tank, CCP's top plate at 0.15 fF/um, x3.5 on 2 fF} 2150 -100 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 20 0 0 {name=CW2 m=1 value=7f device="wire load"}
C {devices/lab_pin.sym} 2120 -10 0 0 {name=lw3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2120 50 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {7 fF: as outp at 0.15 fF/um, x3.5 on 2 fF} 2150 10 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 130 0 0 {name=CW9 m=1 value=7f device="wire load"}
C {devices/lab_pin.sym} 2120 100 0 0 {name=lw5 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2120 160 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {7 fF: CCP to CDP, RBP and the follower gate 14.5 um, two plates at 0.21 fF/um, new} 2150 120 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 240 0 0 {name=CW10 m=1 value=7f device="wire load"}
C {devices/lab_pin.sym} 2120 210 0 0 {name=lw7 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2120 270 0 0 {name=lw8 sig_type=std_logic lab=vss}
T {7 fF: as xp at 0.21 fF/um, new} 2150 230 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 350 0 0 {name=CW3 m=1 value=8f device="wire load"}
C {devices/lab_pin.sym} 2120 320 0 0 {name=lw9 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 2120 380 0 0 {name=lw10 sig_type=std_logic lab=vss}
T {8 fF: followers, bleed and input gates 31.5 um, CH1's top plate at 0.21 fF/um, x8.0 on 1 fF} 2150 340 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 460 0 0 {name=CW4 m=1 value=9f device="wire load"}
C {devices/lab_pin.sym} 2120 430 0 0 {name=lw11 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 2120 490 0 0 {name=lw12 sig_type=std_logic lab=vss}
T {9 fF: followers, bleed and input gates 36 um, CH2's top plate at 0.21 fF/um, x9.0 on 1 fF} 2150 450 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 570 0 0 {name=CW11 m=1 value=7f device="wire load"}
C {devices/lab_pin.sym} 2120 540 0 0 {name=lw13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2120 600 0 0 {name=lw14 sig_type=std_logic lab=vss}
T {7 fF: tail drains and pair sources 35.5 um at 0.21 fF/um, new} 2150 560 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 680 0 0 {name=CW5 m=1 value=5f device="wire load"}
C {devices/lab_pin.sym} 2120 650 0 0 {name=lw15 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2120 710 0 0 {name=lw16 sig_type=std_logic lab=vss}
T {5 fF: pair and load drains, second-stage gate 22 um at 0.21 fF/um, x5.0 on 1 fF} 2150 670 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 790 0 0 {name=CW12 m=1 value=5f device="wire load"}
C {devices/lab_pin.sym} 2120 760 0 0 {name=lw17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2120 820 0 0 {name=lw18 sig_type=std_logic lab=vss}
T {5 fF: pair and diode drains, load gates 25 um at 0.21 fF/um, new} 2150 780 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 900 0 0 {name=CW6 m=1 value=5f device="wire load"}
C {devices/lab_pin.sym} 2120 870 0 0 {name=lw19 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2120 930 0 0 {name=lw20 sig_type=std_logic lab=vss}
T {5 fF: second-stage drains and buffer input 26 um at 0.21 fF/um, x5.0 on 1 fF} 2150 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 1010 0 0 {name=CW13 m=1 value=2f device="wire load"}
C {devices/lab_pin.sym} 2120 980 0 0 {name=lw21 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=lw22 sig_type=std_logic lab=vss}
T {2 fF: buffer to flip-flop 10 um at 0.21 fF/um, new} 2150 1000 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 1120 0 0 {name=CW7 m=1 value=45f device="wire load"}
C {devices/lab_pin.sym} 2120 1090 0 0 {name=lw23 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2120 1150 0 0 {name=lw24 sig_type=std_logic lab=vss}
T {45 fF: 300 um to the logic at 0.15 fF/um, x22 on 2 fF} 2150 1110 0 0 0.15 0.15 {}
C {devices/capa.sym} 2120 1230 0 0 {name=CW8 m=1 value=45f device="wire load"}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=lw25 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2120 1260 0 0 {name=lw26 sig_type=std_logic lab=vss}
T {45 fF: 300 um branch of the reference from ref_buf at 0.15 fF/um, x22 on 2 fF} 2150 1220 0 0 0.15 0.15 {}
