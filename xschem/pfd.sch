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
C {opin.sym} 0 20 0 0 {name=p_win_up lab=win_up}
C {lab_pin.sym} 0 20 0 0 {name=l_0_20 sig_type=std_logic lab=win_up}
C {opin.sym} 0 40 0 0 {name=p_win_dn lab=win_dn}
C {lab_pin.sym} 0 40 0 0 {name=l_0_40 sig_type=std_logic lab=win_dn}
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
T {The drivers are skewed so that each steering pair makes before it breaks: the out switch turns on before its dummy twin turns off
and off after the twin is back on. Both off, the unit nodes move 0.1 V at each edge and their charge returns unequally.} 200 445 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 500 0 0 {name=xiso_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 500 0 0 {name=l_60_500 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 140 500 0 1 {name=l_140_500 sig_type=std_logic lab=a_up}
T {unit stage, q_up and q_dn see like loads} 40 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 900 0 0 {name=xiso_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 900 0 0 {name=l_60_900 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 140 900 0 1 {name=l_140_900 sig_type=std_logic lab=a_dn}
T {unit stage, q_up and q_dn see like loads} 40 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 500 0 0 {name=xbuf_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 500 0 0 {name=l_260_500 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 340 500 0 1 {name=l_340_500 sig_type=std_logic lab=up_int}
T {unit stage, matched by the pass gate} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=mn_drv_upb l=0.13u w=2.96u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.5032p as=1.006p pd=3.64u ps=7.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 470 0 1 {name=l_520_470 sig_type=std_logic lab=upb}
C {lab_pin.sym} 480 500 0 0 {name=l_480_500 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 520 530 0 1 {name=l_520_530 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l_520_500 sig_type=std_logic lab=vss}
T {2.96 um: fast fall, out switch on first} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 500 0 0 {name=mp_drv_upb l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 640 470 0 1 {name=l_640_470 sig_type=std_logic lab=upb}
C {lab_pin.sym} 600 500 0 0 {name=l_600_500 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 640 530 0 1 {name=l_640_530 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 500 0 1 {name=l_640_500 sig_type=std_logic lab=vdd}
T {0.84 um: slow rise, up is low first} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=mn_up l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.143p as=0.143p pd=1.52u ps=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 620 0 1 {name=l_320_620 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 280 650 0 0 {name=l_280_650 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 680 0 1 {name=l_320_680 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 320 650 0 1 {name=l_320_650 sig_type=std_logic lab=vss}
T {0.42 um: falling edge matches inv_1} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 650 0 0 {name=mp_up l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.435p as=0.435p pd=3.24u ps=3.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 620 0 1 {name=l_470_620 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 430 650 0 0 {name=l_430_650 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 680 0 1 {name=l_470_680 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 470 650 0 1 {name=l_470_650 sig_type=std_logic lab=vdd}
T {1.28 um: rising edge matches inv_1} 390 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 650 0 0 {name=mn_drv_up l=0.13u w=2.96u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.5032p as=1.006p pd=3.64u ps=7.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 670 620 0 1 {name=l_670_620 sig_type=std_logic lab=up}
C {lab_pin.sym} 630 650 0 0 {name=l_630_650 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 670 680 0 1 {name=l_670_680 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 650 0 1 {name=l_670_650 sig_type=std_logic lab=vss}
T {2.96 um: fast fall, dummy switch back first} 590 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 650 0 0 {name=mp_drv_up l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.374p as=0.374p pd=2.88u ps=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 790 620 0 1 {name=l_790_620 sig_type=std_logic lab=up}
C {lab_pin.sym} 750 650 0 0 {name=l_750_650 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 790 680 0 1 {name=l_790_680 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 790 650 0 1 {name=l_790_650 sig_type=std_logic lab=vdd}
T {1.1 um: slow rise, upb is low first; sets the balance with dnb} 710 700 0 0 0.2 0.2 {}
T {dn and dnb drivers} 200 820 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 900 0 0 {name=xbuf_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 900 0 0 {name=l_260_900 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 340 900 0 1 {name=l_340_900 sig_type=std_logic lab=dn_int}
T {unit stage, matched by the pass gate} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=mn_drv_dnb l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.187p as=0.187p pd=1.78u ps=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 870 0 1 {name=l_520_870 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 480 900 0 0 {name=l_480_900 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 520 930 0 1 {name=l_520_930 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l_520_900 sig_type=std_logic lab=vss}
T {0.55 um: slow fall, dn is high first} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=mp_drv_dnb l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.7616p as=1.142p pd=5.84u ps=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 640 870 0 1 {name=l_640_870 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 600 900 0 0 {name=l_600_900 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 640 930 0 1 {name=l_640_930 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 900 0 1 {name=l_640_900 sig_type=std_logic lab=vdd}
T {4.48 um: fast rise, dummy switch back first} 560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=mn_dn l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.143p as=0.143p pd=1.52u ps=1.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 1020 0 1 {name=l_320_1020 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 280 1050 0 0 {name=l_280_1050 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1080 0 1 {name=l_320_1080 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 320 1050 0 1 {name=l_320_1050 sig_type=std_logic lab=vss}
T {0.42 um: falling edge matches inv_1} 240 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1050 0 0 {name=mp_dn l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.435p as=0.435p pd=3.24u ps=3.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 1020 0 1 {name=l_470_1020 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 430 1050 0 0 {name=l_430_1050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1080 0 1 {name=l_470_1080 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 470 1050 0 1 {name=l_470_1050 sig_type=std_logic lab=vdd}
T {1.28 um: rising edge matches inv_1} 390 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1050 0 0 {name=mn_drv_dn l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.187p as=0.187p pd=1.78u ps=1.78u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 670 1020 0 1 {name=l_670_1020 sig_type=std_logic lab=dn}
C {lab_pin.sym} 630 1050 0 0 {name=l_630_1050 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 670 1080 0 1 {name=l_670_1080 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 1050 0 1 {name=l_670_1050 sig_type=std_logic lab=vss}
T {0.55 um: slow fall, dnb is high first} 590 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 1050 0 0 {name=mp_drv_dn l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.7616p as=1.142p pd=5.84u ps=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 790 1020 0 1 {name=l_790_1020 sig_type=std_logic lab=dn}
C {lab_pin.sym} 750 1050 0 0 {name=l_750_1050 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 790 1080 0 1 {name=l_790_1080 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 790 1050 0 1 {name=l_790_1050 sig_type=std_logic lab=vdd}
T {4.48 um: fast rise, out switch on first} 710 1100 0 0 0.2 0.2 {}
T {Lock window taps} 200 1200 0 0 0.3 0.3 {}
T {The taps start at the flip-flops, ahead of the skewed drivers, so the window sees up and dn alike.} 200 1225 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 1280 0 0 {name=xwin_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 1280 0 0 {name=l_260_1280 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 340 1280 0 1 {name=l_340_1280 sig_type=std_logic lab=win_up}
T {smallest buffer, light load on q_up} 240 1330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 500 1280 0 0 {name=xwin_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1280 0 0 {name=l_460_1280 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 540 1280 0 1 {name=l_540_1280 sig_type=std_logic lab=win_dn}
T {as xwin_up} 440 1330 0 0 0.2 0.2 {}
T {Wire loads} 1740 -160 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 1740 -110 0 0 0.15 0.15 {}
C {capa.sym} 1740 100 0 0 {name=cw_q_up m=1 value=8f device="wire load"}
C {lab_pin.sym} 1740 70 0 0 {name=lw1 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 1740 130 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {8 fF: flip-flop to isolation inverter, reset gate and window tap 38.7 um at 0.21 fF/um, x4 on 2 fF} 1770 90 0 0 0.15 0.15 {}
C {capa.sym} 1740 210 0 0 {name=cw_q_dn m=1 value=8f device="wire load"}
C {lab_pin.sym} 1740 180 0 0 {name=lw3 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1740 240 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {8 fF: as q_up at 0.21 fF/um, x4 on 2 fF} 1770 200 0 0 0.15 0.15 {}
C {capa.sym} 1740 320 0 0 {name=cw_reset_n m=1 value=8f device="wire load"}
C {lab_pin.sym} 1740 290 0 0 {name=lw5 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1740 350 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {8 fF: delay to both flip-flops 39 um at 0.21 fF/um, x2.7 on 3 fF} 1770 310 0 0 0.15 0.15 {}
C {capa.sym} 1740 430 0 0 {name=cw_reset_a m=1 value=2f device="wire load"}
C {lab_pin.sym} 1740 400 0 0 {name=lw7 sig_type=std_logic lab=reset_a}
C {lab_pin.sym} 1740 460 0 0 {name=lw8 sig_type=std_logic lab=vss}
T {2 fF: reset gate to first delay 11 um at 0.21 fF/um, new} 1770 420 0 0 0.15 0.15 {}
C {capa.sym} 1740 540 0 0 {name=cw_reset_b m=1 value=2f device="wire load"}
C {lab_pin.sym} 1740 510 0 0 {name=lw9 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1740 570 0 0 {name=lw10 sig_type=std_logic lab=vss}
T {2 fF: first to second delay 11 um at 0.21 fF/um, new} 1770 530 0 0 0.15 0.15 {}
C {capa.sym} 1740 650 0 0 {name=cw_up_int m=1 value=2f device="wire load"}
C {lab_pin.sym} 1740 620 0 0 {name=lw11 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 1740 680 0 0 {name=lw12 sig_type=std_logic lab=vss}
T {2 fF: buffer to driver 11 um at 0.21 fF/um, new} 1770 640 0 0 0.15 0.15 {}
C {capa.sym} 1740 760 0 0 {name=cw_dn_int m=1 value=2f device="wire load"}
C {lab_pin.sym} 1740 730 0 0 {name=lw13 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1740 790 0 0 {name=lw14 sig_type=std_logic lab=vss}
T {2 fF: as up_int at 0.21 fF/um, new} 1770 750 0 0 0.15 0.15 {}
C {capa.sym} 1740 870 0 0 {name=cw_up_pass m=1 value=4f device="wire load"}
C {lab_pin.sym} 1740 840 0 0 {name=lw15 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1740 900 0 0 {name=lw16 sig_type=std_logic lab=vss}
T {4 fF: pass gate strips to driver 16.7 um at 0.21 fF/um, new} 1770 860 0 0 0.15 0.15 {}
C {capa.sym} 1740 980 0 0 {name=cw_dn_pass m=1 value=4f device="wire load"}
C {lab_pin.sym} 1740 950 0 0 {name=lw17 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 1740 1010 0 0 {name=lw18 sig_type=std_logic lab=vss}
T {4 fF: as up_pass at 0.21 fF/um, new} 1770 970 0 0 0.15 0.15 {}
C {capa.sym} 1740 1090 0 0 {name=cw_up m=1 value=25f device="wire load"}
C {lab_pin.sym} 1740 1060 0 0 {name=lw19 sig_type=std_logic lab=up}
C {lab_pin.sym} 1740 1120 0 0 {name=lw20 sig_type=std_logic lab=vss}
T {25 fF: across the four pump units 84 um and 50 um to the pump at 0.21 and 0.15 fF/um, x8.3 on 3 fF} 1770 1080 0 0 0.15 0.15 {}
C {capa.sym} 1740 1200 0 0 {name=cw_dn m=1 value=25f device="wire load"}
C {lab_pin.sym} 1740 1170 0 0 {name=lw21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1740 1230 0 0 {name=lw22 sig_type=std_logic lab=vss}
T {25 fF: as up at 0.21 and 0.15 fF/um, x8.3 on 3 fF} 1770 1190 0 0 0.15 0.15 {}
C {capa.sym} 1740 1310 0 0 {name=cw_upb m=1 value=25f device="wire load"}
C {lab_pin.sym} 1740 1280 0 0 {name=lw23 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1740 1340 0 0 {name=lw24 sig_type=std_logic lab=vss}
T {25 fF: across the four pump units 84 um, 50 um to the pump at 0.21 and 0.15 fF/um, x8.3 on 3 fF} 1770 1300 0 0 0.15 0.15 {}
C {capa.sym} 1740 1420 0 0 {name=cw_dnb m=1 value=25f device="wire load"}
C {lab_pin.sym} 1740 1390 0 0 {name=lw25 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1740 1450 0 0 {name=lw26 sig_type=std_logic lab=vss}
T {25 fF: as upb at 0.21 and 0.15 fF/um, x8.3 on 3 fF} 1770 1410 0 0 0.15 0.15 {}
C {capa.sym} 1740 1530 0 0 {name=cw_win_up m=1 value=6f device="wire load"}
C {lab_pin.sym} 1740 1500 0 0 {name=lw27 sig_type=std_logic lab=win_up}
C {lab_pin.sym} 1740 1560 0 0 {name=lw28 sig_type=std_logic lab=vss}
T {6 fF: tap to the lock window 40 um at 0.15 fF/um, new} 1770 1520 0 0 0.15 0.15 {}
C {capa.sym} 1740 1640 0 0 {name=cw_win_dn m=1 value=6f device="wire load"}
C {lab_pin.sym} 1740 1610 0 0 {name=lw29 sig_type=std_logic lab=win_dn}
C {lab_pin.sym} 1740 1670 0 0 {name=lw30 sig_type=std_logic lab=vss}
T {6 fF: as win_up at 0.15 fF/um, new} 1770 1630 0 0 0.15 0.15 {}
C {capa.sym} 1740 1750 0 0 {name=cw_a_up m=1 value=4f device="wire load"}
C {lab_pin.sym} 1740 1720 0 0 {name=lw31 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 1740 1780 0 0 {name=lw32 sig_type=std_logic lab=vss}
T {4 fF: isolation inverter to buffer and pass gate 16.7 um at 0.21 fF/um, new} 1770 1740 0 0 0.15 0.15 {}
C {capa.sym} 1740 1860 0 0 {name=cw_a_dn m=1 value=4f device="wire load"}
C {lab_pin.sym} 1740 1830 0 0 {name=lw33 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1740 1890 0 0 {name=lw34 sig_type=std_logic lab=vss}
T {4 fF: as a_up at 0.21 fF/um, new} 1770 1850 0 0 0.15 0.15 {}
