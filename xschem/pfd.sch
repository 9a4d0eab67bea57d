v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pfd.sch                  Tri-state phase-frequency detector
============================================================} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 0 {name=p_vdd lab=vdd}
C {lab_pin.sym} 0 -160 0 1 {name=l_0_-160 sig_type=std_logic lab=vdd}
C {iopin.sym} 0 -140 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 0 -140 0 1 {name=l_0_-140 sig_type=std_logic lab=vss}
C {ipin.sym} 0 -120 0 0 {name=p_ref lab=ref}
C {lab_pin.sym} 0 -120 0 1 {name=l_0_-120 sig_type=std_logic lab=ref}
C {ipin.sym} 0 -100 0 0 {name=p_fb lab=fb}
C {lab_pin.sym} 0 -100 0 1 {name=l_0_-100 sig_type=std_logic lab=fb}
C {opin.sym} 0 -80 0 0 {name=p_up lab=up}
C {lab_pin.sym} 0 -80 0 0 {name=l_0_-80 sig_type=std_logic lab=up}
C {opin.sym} 0 -60 0 0 {name=p_upb lab=upb}
C {lab_pin.sym} 0 -60 0 0 {name=l_0_-60 sig_type=std_logic lab=upb}
C {opin.sym} 0 -40 0 0 {name=p_dn lab=dn}
C {lab_pin.sym} 0 -40 0 0 {name=l_0_-40 sig_type=std_logic lab=dn}
C {opin.sym} 0 -20 0 0 {name=p_dnb lab=dnb}
C {lab_pin.sym} 0 -20 0 0 {name=l_0_-20 sig_type=std_logic lab=dnb}
C {ipin.sym} 0 0 0 0 {name=p_cp_en lab=cp_en}
C {lab_pin.sym} 0 0 0 1 {name=l_0_0 sig_type=std_logic lab=cp_en}
T {Flip-flops} 200 -140 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l_210_-20 sig_type=std_logic lab=ref}
C {lab_pin.sym} 210 0 0 0 {name=l_210_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 210 20 0 0 {name=l_210_20 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 390 -20 0 1 {name=l_390_-20 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 390 0 0 1 {name=l_390_0 sig_type=std_logic lab=qn_up}
T {kit flip-flop, D tied high} 240 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 300 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 280 0 0 {name=l_210_280 sig_type=std_logic lab=fb}
C {lab_pin.sym} 210 300 0 0 {name=l_210_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 210 320 0 0 {name=l_210_320 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 390 280 0 1 {name=l_390_280 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 390 300 0 1 {name=l_390_300 sig_type=std_logic lab=qn_dn}
T {kit flip-flop, D tied high} 240 350 0 0 0.2 0.2 {}
T {Reset path} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 700 150 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 620 110 0 0 {name=l_620_110 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 620 150 0 0 {name=l_620_150 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 620 190 0 0 {name=l_620_190 sig_type=std_logic lab=cp_en_n}
C {lab_pin.sym} 780 150 0 1 {name=l_780_150 sig_type=std_logic lab=reset_a}
T {unit gate, light load} 640 220 0 0 0.2 0.2 {}
T {Both flip-flops stay in reset while the pump is held, so the pump enables with its switches on the dummy.} 600 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 250 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 250 0 0 {name=l_460_250 sig_type=std_logic lab=cp_en}
C {lab_pin.sym} 540 250 0 1 {name=l_540_250 sig_type=std_logic lab=cp_en_n}
T {smallest cell, static during lock} 440 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 150 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 150 0 0 {name=l_860_150 sig_type=std_logic lab=reset_a}
C {lab_pin.sym} 940 150 0 1 {name=l_940_150 sig_type=std_logic lab=reset_b}
T {unit stage, reset pulse margin} 840 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 150 0 0 {name=xdelay2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 150 0 0 {name=l_1060_150 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1140 150 0 1 {name=l_1140_150 sig_type=std_logic lab=reset_n}
T {unit stage, reset pulse margin} 1040 200 0 0 0.2 0.2 {}
T {up and upb drivers} 200 420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 500 0 0 {name=xbuf_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 500 0 0 {name=l_260_500 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 340 500 0 1 {name=l_340_500 sig_type=std_logic lab=up_int}
T {unit stage, matched by the pass gate} 240 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 500 0 0 {name=xdrv_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 500 0 0 {name=l_460_500 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 540 500 0 1 {name=l_540_500 sig_type=std_logic lab=up}
T {x2 drive for 10 fF of switch gates} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=mn_up l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.143p as=0.143p pd=1.52u ps=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 620 0 1 {name=l_320_620 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 280 650 0 0 {name=l_280_650 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 680 0 1 {name=l_320_680 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 320 650 0 1 {name=l_320_650 sig_type=std_logic lab=vss}
T {0.42 um: falling edge matches inv_1} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 650 0 0 {name=mp_up l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.435p as=0.435p pd=3.24u ps=3.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 620 0 1 {name=l_470_620 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 430 650 0 0 {name=l_430_650 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 680 0 1 {name=l_470_680 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 470 650 0 1 {name=l_470_650 sig_type=std_logic lab=vdd}
T {1.28 um: rising edge matches inv_1} 390 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 650 650 0 0 {name=xdrv_upb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 650 0 0 {name=l_610_650 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 690 650 0 1 {name=l_690_650 sig_type=std_logic lab=upb}
T {x2 drive for 10 fF of switch gates} 590 700 0 0 0.2 0.2 {}
T {dn and dnb drivers} 200 820 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 900 0 0 {name=xbuf_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 900 0 0 {name=l_260_900 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 340 900 0 1 {name=l_340_900 sig_type=std_logic lab=dn_int}
T {unit stage, matched by the pass gate} 240 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 900 0 0 {name=xdrv_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 900 0 0 {name=l_460_900 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 540 900 0 1 {name=l_540_900 sig_type=std_logic lab=dn}
T {x2 drive for 10 fF of switch gates} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=mn_dn l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.143p as=0.143p pd=1.52u ps=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 1020 0 1 {name=l_320_1020 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 280 1050 0 0 {name=l_280_1050 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1080 0 1 {name=l_320_1080 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 320 1050 0 1 {name=l_320_1050 sig_type=std_logic lab=vss}
T {0.42 um: falling edge matches inv_1} 240 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1050 0 0 {name=mp_dn l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.435p as=0.435p pd=3.24u ps=3.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 1020 0 1 {name=l_470_1020 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 430 1050 0 0 {name=l_430_1050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1080 0 1 {name=l_470_1080 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 470 1050 0 1 {name=l_470_1050 sig_type=std_logic lab=vdd}
T {1.28 um: rising edge matches inv_1} 390 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 650 1050 0 0 {name=xdrv_dnb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 1050 0 0 {name=l_610_1050 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 690 1050 0 1 {name=l_690_1050 sig_type=std_logic lab=dnb}
T {x2 drive for 10 fF of switch gates} 590 1100 0 0 0.2 0.2 {}
T {Wire load estimates} 1000 500 0 0 0.3 0.3 {}
C {capa.sym} 1000 650 0 0 {name=cw_q_up m=1 value=2f}
C {lab_pin.sym} 1000 620 0 0 {name=l_1000_620 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 1000 680 0 0 {name=l_1000_680 sig_type=std_logic lab=vss}
T {wire load estimate} 960 700 0 0 0.15 0.15 {}
C {capa.sym} 1120 650 0 0 {name=cw_q_dn m=1 value=2f}
C {lab_pin.sym} 1120 620 0 0 {name=l_1120_620 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1120 680 0 0 {name=l_1120_680 sig_type=std_logic lab=vss}
T {wire load estimate} 1080 700 0 0 0.15 0.15 {}
C {capa.sym} 1240 650 0 0 {name=cw_reset_n m=1 value=3f}
C {lab_pin.sym} 1240 620 0 0 {name=l_1240_620 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1240 680 0 0 {name=l_1240_680 sig_type=std_logic lab=vss}
T {wire load estimate} 1200 700 0 0 0.15 0.15 {}
C {capa.sym} 1360 650 0 0 {name=cw_up m=1 value=3f}
C {lab_pin.sym} 1360 620 0 0 {name=l_1360_620 sig_type=std_logic lab=up}
C {lab_pin.sym} 1360 680 0 0 {name=l_1360_680 sig_type=std_logic lab=vss}
T {wire load estimate} 1320 700 0 0 0.15 0.15 {}
C {capa.sym} 1480 650 0 0 {name=cw_upb m=1 value=3f}
C {lab_pin.sym} 1480 620 0 0 {name=l_1480_620 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1480 680 0 0 {name=l_1480_680 sig_type=std_logic lab=vss}
T {wire load estimate} 1440 700 0 0 0.15 0.15 {}
C {capa.sym} 1600 650 0 0 {name=cw_dn m=1 value=3f}
C {lab_pin.sym} 1600 620 0 0 {name=l_1600_620 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1600 680 0 0 {name=l_1600_680 sig_type=std_logic lab=vss}
T {wire load estimate} 1560 700 0 0 0.15 0.15 {}
C {capa.sym} 1720 650 0 0 {name=cw_dnb m=1 value=3f}
C {lab_pin.sym} 1720 620 0 0 {name=l_1720_620 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1720 680 0 0 {name=l_1720_680 sig_type=std_logic lab=vss}
T {wire load estimate} 1680 700 0 0 0.15 0.15 {}
