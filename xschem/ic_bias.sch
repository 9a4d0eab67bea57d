v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ic_bias.sch              Specific-current and rppd bias references
============================================================} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_tail}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_cp}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_cml}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_cmp}
T {Junction areas assume 0.34 um of diffusion per finger side, inner diffusions shared.} -400 320 0 0 0.2 0.2 {}
T {ENABLE} -400 400 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 480 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 480 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} -260 480 0 0 {name=l9 sig_type=std_logic lab=enb}
T {minimum cell, static control} -240 520 0 0 0.15 0.15 {}
T {TAIL REFERENCE} 0 -120 0 0 0.3 0.3 {}
T {M8 and M9 are at the core length and set the current, so it follows the specific current
of the core transistor. M6 and M7 hold the cascode node near ten thermal voltages.
Above about 100 C cascode_gate comes within 0.1 V of vdd, so M3 leaves saturation and
trims the hot current (ib_tail then rises 8 % from 1.14 V to 1.26 V at ss, 125 C).} 0 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.4p as=5.1p pd=11.36u ps=17.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} 20 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {20 um / 1 um: 22 uA unit, long for mirror match} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.4p as=5.1p pd=11.36u ps=17.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=pair_gate}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} 320 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {1 unit into the pair diode} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.4p as=5.1p pd=11.36u ps=17.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 30 0 0 {name=l18 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} 620 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {1 unit into the self-cascode} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 30 0 0 {name=l22 sig_type=std_logic lab=tail_sense}
C {lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} 920 -30 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {2 uA start-up sense, 4x the pull-down} 960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=1u w=450u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X ad=76.5p as=78.2p pd=255.6u ps=261.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 30 0 0 {name=l26 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1220 -30 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {2.25 times M29: 500 uA out, so its own and the DAC diode's noise stay small} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 l=1u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.935p as=0.935p pd=3.43u ps=3.43u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 170 0 0 {name=l30 sig_type=std_logic lab=pair_gate}
C {lab_pin.sym} 280 200 0 0 {name=l31 sig_type=std_logic lab=pair_gate}
C {lab_pin.sym} 320 230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {2.75 um / 1 um: strong inversion, IC about 10} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=1u w=350u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X ad=61.2p as=61.2p pd=192.2u ps=192.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 170 0 0 {name=l34 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=pair_gate}
C {lab_pin.sym} 20 230 0 0 {name=l36 sig_type=std_logic lab=cascode_mid}
C {lab_pin.sym} 20 200 0 0 {name=l37 sig_type=std_logic lab=vss}
T {127x M6: weak inversion, the density step sets the cascode node} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.136p as=0.136p pd=1.08u ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 170 0 0 {name=l38 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 580 200 0 0 {name=l39 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 620 230 0 0 {name=l40 sig_type=std_logic lab=cascode_mid}
C {lab_pin.sym} 620 200 0 0 {name=l41 sig_type=std_logic lab=vss}
T {core L, narrow so the loop runs at 22 uA} 660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M9 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.0816p as=0.0816p pd=0.92u ps=0.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 370 0 0 {name=l42 sig_type=std_logic lab=cascode_mid}
C {lab_pin.sym} 580 400 0 0 {name=l43 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 620 430 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l45 sig_type=std_logic lab=vss}
T {triode half of the self-cascode, 0.6x M8} 660 440 0 0 0.15 0.15 {}
T {TAIL START-UP AND ENABLE} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M10 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.83u ps=0.83u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 170 0 0 {name=l46 sig_type=std_logic lab=tail_sense}
C {lab_pin.sym} 880 200 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l49 sig_type=std_logic lab=vss}
T {0.15 um / 40 um: 0.5 uA pull-down} 960 240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 680 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 660 0 0 {name=l50 sig_type=std_logic lab=tail_sense}
C {lab_pin.sym} 840 700 0 0 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 680 0 0 {name=l52 sig_type=std_logic lab=tail_kick}
T {kick while enabled and the sense is low} 960 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=M11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.83u ps=0.83u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 650 0 0 {name=l53 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} 1180 680 0 0 {name=l54 sig_type=std_logic lab=tail_kick}
C {lab_pin.sym} 1220 710 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 680 0 0 {name=l56 sig_type=std_logic lab=vss}
T {0.15 um / 2 um: weak kick, off in operation} 1260 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 710 0 0 {name=l57 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} -20 680 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 650 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 680 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {switch, DC only} 60 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 650 0 0 {name=l61 sig_type=std_logic lab=pair_gate}
C {lab_pin.sym} 280 680 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 710 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 680 0 0 {name=l64 sig_type=std_logic lab=vss}
T {switch, DC only} 360 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 650 0 0 {name=l65 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 580 680 0 0 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 710 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 680 0 0 {name=l68 sig_type=std_logic lab=vss}
T {switch, DC only} 660 720 0 0 0.15 0.15 {}
T {RESISTOR REFERENCE} 0 880 0 0 0.3 0.3 {}
T {A weak-inversion pair with an 8x width step puts a PTAT voltage (about 77 mV at 25 C)
across R1. Every output scales as 1/rppd, so Icp times R1 holds over process within 4 %.} 0 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M15 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.7p as=3.4p pd=5.68u ps=11.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1030 0 0 {name=l69 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} -20 1000 0 0 {name=l70 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} 20 970 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {10 um / 1 um: 10 uA unit} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M16 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.7p as=3.4p pd=5.68u ps=11.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 1030 0 0 {name=l73 sig_type=std_logic lab=res_gate}
C {lab_pin.sym} 280 1000 0 0 {name=l74 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} 320 970 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 unit: 10 uA into the pair diode} 360 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=1.36p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 1030 0 0 {name=l77 sig_type=std_logic lab=res_sense}
C {lab_pin.sym} 580 1000 0 0 {name=l78 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} 620 970 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {4 uA start-up sense, 8x the pull-down} 660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M18 l=1u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X ad=5.1p as=5.1p pd=17.04u ps=17.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 1030 0 0 {name=l81 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 880 1000 0 0 {name=l82 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} 920 970 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {2.5 units: 25 uA out} 960 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M19 l=1u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X ad=8.5p as=10.2p pd=28.4u ps=34.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 1030 0 0 {name=l85 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1180 1000 0 0 {name=l86 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} 1220 970 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {5 units: 50 uA out} 1260 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M20 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.4p as=5.1p pd=11.36u ps=17.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 1030 0 0 {name=l89 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 1480 1000 0 0 {name=l90 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} 1520 970 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1000 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {2 units: 20 uA out} 1560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M21 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=6.8p as=10.2p pd=21.36u ps=32.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 1170 0 0 {name=l93 sig_type=std_logic lab=res_gate}
C {lab_pin.sym} 280 1200 0 0 {name=l94 sig_type=std_logic lab=res_gate}
C {lab_pin.sym} 320 1230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l96 sig_type=std_logic lab=vss}
T {40 um / 1 um: IC about 0.3 at 10 uA} 360 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M22 l=1u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X ad=54.4p as=57.8p pd=170.9u ps=181.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=res_gate}
C {lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=vres}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {8x M21: sets the PTAT voltage} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 1330 0 0 {name=R1 w=1e-6 l=30.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1300 0 0 {name=l101 sig_type=std_logic lab=vres}
C {lab_pin.sym} 20 1360 0 0 {name=l102 sig_type=std_logic lab=vss}
T {1 um x 30.3 um, 7.9 kohm: 10 uA from 77 mV} 80 1370 0 0 0.15 0.15 {}
T {RESISTOR START-UP AND ENABLE} 0 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M23 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.83u ps=0.83u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 1170 0 0 {name=l103 sig_type=std_logic lab=res_sense}
C {lab_pin.sym} 580 1200 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {0.15 um / 40 um: 0.5 uA pull-down} 660 1240 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 1580 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 1560 0 0 {name=l107 sig_type=std_logic lab=res_sense}
C {lab_pin.sym} 840 1600 0 0 {name=l108 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 1580 0 0 {name=l109 sig_type=std_logic lab=res_kick}
T {kick while enabled and the sense is low} 960 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1580 0 0 {name=M24 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.83u ps=0.83u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 1550 0 0 {name=l110 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} 1180 1580 0 0 {name=l111 sig_type=std_logic lab=res_kick}
C {lab_pin.sym} 1220 1610 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1580 0 0 {name=l113 sig_type=std_logic lab=vss}
T {0.15 um / 2 um: weak kick, off in operation} 1260 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1580 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1610 0 0 {name=l114 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} -20 1580 0 0 {name=l115 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1550 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1580 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {switch, DC only} 60 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1580 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 1550 0 0 {name=l118 sig_type=std_logic lab=res_gate}
C {lab_pin.sym} 280 1580 0 0 {name=l119 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 1610 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1580 0 0 {name=l121 sig_type=std_logic lab=vss}
T {switch, DC only} 360 1620 0 0 0.15 0.15 {}
T {TAIL FILTER} 1500 400 0 0 0.3 0.3 {}
T {The tail current carries the reference's relative noise, and the oscillator moves 14 to 20 MHz for
each mA of tail current, so M5's gate sits behind a 4 kHz low-pass. The self-cascode's flicker would
otherwise set the close-in phase noise. The tail reference cannot drive CF quickly, so a copy (M30 to M32)
sinks ten units through its own diode M29 to feed the filter. The pass gate shorts RF while en is younger
than about 0.65 us, so CF holds the settled level when it opens, inside the 1 us that the sequencer gives
the bias. M5's gate current and the hot junction leakage of M28 (up to 5 nA) then drop a few mV across RF,
so the tail current drifts by up to 2.5 % over the next 100 us. The amplitude touch-up and the loop
absorb it.} 1500 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M30 l=1u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X ad=17p as=18.7p pd=56.8u ps=62.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 630 0 0 {name=l134 sig_type=std_logic lab=copy_gate}
C {lab_pin.sym} 1580 600 0 0 {name=l135 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} 1620 570 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {5 units into M31} 1660 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=M31 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.4p as=5.1p pd=11.36u ps=17.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 570 0 0 {name=l138 sig_type=std_logic lab=copy_gate}
C {lab_pin.sym} 1880 600 0 0 {name=l139 sig_type=std_logic lab=copy_gate}
C {lab_pin.sym} 1920 630 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 600 0 0 {name=l141 sig_type=std_logic lab=vss}
T {20 um / 1 um diode, long for match with M32} 1960 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M32 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=6.8p as=8.5p pd=22.72u ps=28.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 570 0 0 {name=l142 sig_type=std_logic lab=tail_copy}
C {lab_pin.sym} 2180 600 0 0 {name=l143 sig_type=std_logic lab=copy_gate}
C {lab_pin.sym} 2220 630 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l145 sig_type=std_logic lab=vss}
T {2:1 with M31: 220 uA slews CF in 0.1 us} 2260 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=M29 l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X ad=34p as=35.7p pd=113.6u ps=119.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2520 630 0 0 {name=l146 sig_type=std_logic lab=tail_copy}
C {lab_pin.sym} 2480 600 0 0 {name=l147 sig_type=std_logic lab=tail_copy}
C {lab_pin.sym} 2520 570 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 600 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {10 units, M5 is 2.25 of it} 2560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 630 0 0 {name=l150 sig_type=std_logic lab=tail_copy}
C {lab_pin.sym} 2780 600 0 0 {name=l151 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 570 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 600 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {switch, DC only: M5 off when disabled} 2860 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RF w=0.5e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l154 sig_type=std_logic lab=tail_copy}
C {lab_pin.sym} 1600 830 0 0 {name=l155 sig_type=std_logic lab=tail_gate}
T {0.5 um x 480 um in four runs (b=3), 1 Mohm: with CF and M5 a 42 us pole} 1660 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 800 0 0 {name=CF model=cap_cmim w=163e-6 l=163e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1900 770 0 0 {name=l156 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 1900 830 0 0 {name=l157 sig_type=std_logic lab=vdd}
T {163 um square, 40 pF to vdd, so supply steps reach M5's gate and source alike} 1960 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=M27 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.72p as=4.08p pd=9.36u ps=14.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 770 0 0 {name=l158 sig_type=std_logic lab=tail_copy}
C {lab_pin.sym} 2280 800 0 0 {name=l159 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2320 830 0 0 {name=l160 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 2320 800 0 0 {name=l161 sig_type=std_logic lab=vss}
T {16 um: CF settles onto tail_copy before the bypass ends, at ss and -40 C too} 2360 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=M28 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X ad=5.44p as=6.8p pd=18.72u ps=23.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2620 830 0 0 {name=l162 sig_type=std_logic lab=tail_copy}
C {lab_pin.sym} 2580 800 0 0 {name=l163 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2620 770 0 0 {name=l164 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 2620 800 0 0 {name=l165 sig_type=std_logic lab=vdd}
T {32 um: twice M27, both near threshold at 0.6 V} 2660 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RD w=0.5e-6 l=540e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l166 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 1030 0 0 {name=l167 sig_type=std_logic lab=en_delay}
T {0.5 um x 540 um, 280 kohm: with CD 0.5 to 0.8 us to the gate's threshold} 1660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1000 0 0 {name=CD model=cap_cmim w=46e-6 l=46e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1900 970 0 0 {name=l168 sig_type=std_logic lab=en_delay}
C {lab_pin.sym} 1900 1030 0 0 {name=l169 sig_type=std_logic lab=vss}
T {46 um square, 3.2 pF} 1960 1040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2300 1000 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 980 0 0 {name=l170 sig_type=std_logic lab=en}
C {lab_pin.sym} 2240 1020 0 0 {name=l171 sig_type=std_logic lab=en_delay}
C {lab_pin.sym} 2360 1000 0 0 {name=l172 sig_type=std_logic lab=bypass}
T {minimum cell: bypass at once when en falls} 2380 1040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 1000 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2560 1000 0 0 {name=l173 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2640 1000 0 0 {name=l174 sig_type=std_logic lab=hold}
T {minimum cell, static} 2660 1040 0 0 0.15 0.15 {}
T {Wire loads} 3420 -30 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 3420 20 0 0 0.15 0.15 {}
C {capa.sym} 3420 230 0 0 {name=C1 m=1 value=80f device="wire load"}
C {lab_pin.sym} 3420 200 0 0 {name=lw1 sig_type=std_logic lab=tail_mirror}
C {lab_pin.sym} 3420 260 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {80 fF: M7 drains and five mirror gates 391 um at 0.21 fF/um, x8.0 on 10 fF} 3450 220 0 0 0.15 0.15 {}
C {capa.sym} 3420 340 0 0 {name=C2 m=1 value=70f device="wire load"}
C {lab_pin.sym} 3420 310 0 0 {name=lw3 sig_type=std_logic lab=res_mirror}
C {lab_pin.sym} 3420 370 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {70 fF: M22 drains and six mirror gates 337 um at 0.21 fF/um, x4.7 on 15 fF} 3450 330 0 0 0.15 0.15 {}
C {capa.sym} 3420 450 0 0 {name=C3 m=1 value=120f device="wire load"}
C {lab_pin.sym} 3420 420 0 0 {name=lw5 sig_type=std_logic lab=ib_tail}
C {lab_pin.sym} 3420 480 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {120 fF: M5 drains 402.5 um, 150 um across the oscillator to tail_dac at 0.21 and 0.23 fF/um, x3.0 on 40 fF} 3450 440 0 0 0.15 0.15 {}
C {capa.sym} 3420 560 0 0 {name=C4 m=1 value=45f device="wire load"}
C {lab_pin.sym} 3420 530 0 0 {name=lw7 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 3420 590 0 0 {name=lw8 sig_type=std_logic lab=vss}
T {45 fF: M18 drains 35.5 um, 250 um to the pump at 0.21 and 0.15 fF/um, x1.1 on 40 fF} 3450 550 0 0 0.15 0.15 {}
C {capa.sym} 3420 670 0 0 {name=C5 m=1 value=70f device="wire load"}
C {lab_pin.sym} 3420 640 0 0 {name=lw9 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 3420 700 0 0 {name=lw10 sig_type=std_logic lab=vss}
T {70 fF: M19 drains 52.5 um, 250 um across the oscillator to div2 at 0.21 and 0.23 fF/um, x1.8 on 40 fF} 3450 660 0 0 0.15 0.15 {}
C {capa.sym} 3420 780 0 0 {name=C6 m=1 value=65f device="wire load"}
C {lab_pin.sym} 3420 750 0 0 {name=lw11 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 3420 810 0 0 {name=lw12 sig_type=std_logic lab=vss}
T {65 fF: M20 drains 27 um, 250 um across the oscillator to amp_det at 0.21 and 0.23 fF/um, x1.6 on 40 fF} 3450 770 0 0 0.15 0.15 {}
C {capa.sym} 3420 890 0 0 {name=C7 m=1 value=75f device="wire load"}
C {lab_pin.sym} 3420 860 0 0 {name=lw13 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 3420 920 0 0 {name=lw14 sig_type=std_logic lab=vss}
T {75 fF: 90 gate contacts of M5 and the switches 345 um, CF's top plate at 0.21 fF/um, x5.0 on 15 fF; negligible beside CF's 40 pF} 3450 880 0 0 0.15 0.15 {}
C {capa.sym} 3420 1000 0 0 {name=C8 m=1 value=85f device="wire load"}
C {lab_pin.sym} 3420 970 0 0 {name=lw15 sig_type=std_logic lab=tail_copy}
C {lab_pin.sym} 3420 1030 0 0 {name=lw16 sig_type=std_logic lab=vss}
T {85 fF: M29 diode, M32 drains and the switches 403 um at 0.21 fF/um, x5.7 on 15 fF} 3450 990 0 0 0.15 0.15 {}
C {capa.sym} 3420 1110 0 0 {name=C9 m=1 value=35f device="wire load"}
C {lab_pin.sym} 3420 1080 0 0 {name=lw17 sig_type=std_logic lab=copy_gate}
C {lab_pin.sym} 3420 1140 0 0 {name=lw18 sig_type=std_logic lab=vss}
T {35 fF: M30 drains, M31 and M32 gates 168 um at 0.21 fF/um, x3.5 on 10 fF} 3450 1100 0 0 0.15 0.15 {}
