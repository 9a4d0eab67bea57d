v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lock_window.sch          Up/dn width difference against 50 ps
============================================================} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 0 {name=p_vdd lab=vdd}
C {lab_pin.sym} 0 -160 0 1 {name=l_0_-160 sig_type=std_logic lab=vdd}
C {iopin.sym} 0 -140 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 0 -140 0 1 {name=l_0_-140 sig_type=std_logic lab=vss}
C {ipin.sym} 0 -120 0 0 {name=p_up lab=up}
C {lab_pin.sym} 0 -120 0 1 {name=l_0_-120 sig_type=std_logic lab=up}
C {ipin.sym} 0 -100 0 0 {name=p_dn lab=dn}
C {lab_pin.sym} 0 -100 0 1 {name=l_0_-100 sig_type=std_logic lab=dn}
C {ipin.sym} 0 -80 0 0 {name=p_ref lab=ref}
C {lab_pin.sym} 0 -80 0 1 {name=l_0_-80 sig_type=std_logic lab=ref}
C {opin.sym} 0 -60 0 0 {name=p_late lab=late}
C {lab_pin.sym} 0 -60 0 0 {name=l_0_-60 sig_type=std_logic lab=late}
T {up edge delayed, samples dn} 200 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 0 0 0 {name=xup_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l_260_0 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 0 0 1 {name=l_340_0 sig_type=std_logic lab=up_drive}
T {x4 drive, small beside the resistor} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=rup model=rppd body=vss spiceprefix=X b=0 m=1 w=0.5u l=13.0u}
C {lab_pin.sym} 450 -30 0 0 {name=l_450_-30 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 450 30 0 0 {name=l_450_30 sig_type=std_logic lab=up_rc}
T {6.8 kohm, sets the window with the cap} 390 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 0 0 0 {name=cup model=cap_cmim spiceprefix=X m=1 w=2.6u l=2.6u}
C {lab_pin.sym} 550 -30 0 0 {name=l_550_-30 sig_type=std_logic lab=up_rc}
C {lab_pin.sym} 550 30 0 0 {name=l_550_30 sig_type=std_logic lab=vss}
T {10 fF, sets the window with the resistor} 490 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 0 0 0 {name=xup_late VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 0 0 0 {name=l_660_0 sig_type=std_logic lab=up_rc}
C {lab_pin.sym} 740 0 0 1 {name=l_740_0 sig_type=std_logic lab=up_late}
T {unit threshold stage, light load on the RC} 640 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 950 20 0 0 {name=xdn_seen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 0 0 0 {name=l_860_0 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 860 20 0 0 {name=l_860_20 sig_type=std_logic lab=dn}
C {lab_pin.sym} 860 40 0 0 {name=l_860_40 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 1040 0 0 1 {name=l_1040_0 sig_type=std_logic lab=dn_seen}
C {lab_pin.sym} 1040 20 0 1 {name=l_1040_20 sig_type=std_logic lab=dn_seen_n}
T {kit flip-flop, cleared to the late state} 890 70 0 0 0.2 0.2 {}
T {dn edge delayed, samples up} 200 220 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 300 0 0 {name=xdn_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 300 0 0 {name=l_260_300 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 300 0 1 {name=l_340_300 sig_type=std_logic lab=dn_drive}
T {x4 drive, small beside the resistor} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 300 0 0 {name=rdn model=rppd body=vss spiceprefix=X b=0 m=1 w=0.5u l=13.0u}
C {lab_pin.sym} 450 270 0 0 {name=l_450_270 sig_type=std_logic lab=dn_drive}
C {lab_pin.sym} 450 330 0 0 {name=l_450_330 sig_type=std_logic lab=dn_rc}
T {6.8 kohm, sets the window with the cap} 390 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 300 0 0 {name=cdn model=cap_cmim spiceprefix=X m=1 w=2.6u l=2.6u}
C {lab_pin.sym} 550 270 0 0 {name=l_550_270 sig_type=std_logic lab=dn_rc}
C {lab_pin.sym} 550 330 0 0 {name=l_550_330 sig_type=std_logic lab=vss}
T {10 fF, sets the window with the resistor} 490 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 300 0 0 {name=xdn_late VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 300 0 0 {name=l_660_300 sig_type=std_logic lab=dn_rc}
C {lab_pin.sym} 740 300 0 1 {name=l_740_300 sig_type=std_logic lab=dn_late}
T {unit threshold stage, light load on the RC} 640 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 950 320 0 0 {name=xup_seen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 300 0 0 {name=l_860_300 sig_type=std_logic lab=dn_late}
C {lab_pin.sym} 860 320 0 0 {name=l_860_320 sig_type=std_logic lab=up}
C {lab_pin.sym} 860 340 0 0 {name=l_860_340 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 1040 300 0 1 {name=l_1040_300 sig_type=std_logic lab=up_seen}
C {lab_pin.sym} 1040 320 0 1 {name=l_1040_320 sig_type=std_logic lab=up_seen_n}
T {kit flip-flop, cleared to the late state} 890 370 0 0 0.2 0.2 {}
T {Per-cycle sample and clear} 200 620 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 150 0 0 {name=xmiss VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 130 0 0 {name=l_1140_130 sig_type=std_logic lab=dn_seen}
C {lab_pin.sym} 1140 170 0 0 {name=l_1140_170 sig_type=std_logic lab=up_seen}
C {lab_pin.sym} 1260 150 0 1 {name=l_1260_150 sig_type=std_logic lab=miss}
T {unit NAND, either edge outside} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 700 0 0 {name=xref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 700 0 0 {name=l_260_700 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 700 0 1 {name=l_340_700 sig_type=std_logic lab=ref_n}
T {unit stage, one clock load} 240 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 550 700 0 0 {name=xsample VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 680 0 0 {name=l_460_680 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 460 700 0 0 {name=l_460_700 sig_type=std_logic lab=miss}
C {lab_pin.sym} 460 720 0 0 {name=l_460_720 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 680 0 1 {name=l_640_680 sig_type=std_logic lab=late}
C {lab_pin.sym} 640 700 0 1 {name=l_640_700 sig_type=std_logic lab=late_n}
T {kit flip-flop, full-cycle output} 490 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 900 0 0 {name=xclear1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 900 0 0 {name=l_260_900 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 340 900 0 1 {name=l_340_900 sig_type=std_logic lab=clear_start}
T {holds the clear off past the sample} 240 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 500 900 0 0 {name=xclear2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 900 0 0 {name=l_460_900 sig_type=std_logic lab=clear_start}
C {lab_pin.sym} 540 900 0 1 {name=l_540_900 sig_type=std_logic lab=clear_late}
T {sets the clear pulse width} 440 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 900 0 0 {name=xclear3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 900 0 0 {name=l_660_900 sig_type=std_logic lab=clear_late}
C {lab_pin.sym} 740 900 0 1 {name=l_740_900 sig_type=std_logic lab=clear_stop}
T {unit stage} 640 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 900 0 0 {name=xclear4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 880 0 0 {name=l_840_880 sig_type=std_logic lab=clear_start}
C {lab_pin.sym} 840 920 0 0 {name=l_840_920 sig_type=std_logic lab=clear_stop}
C {lab_pin.sym} 960 900 0 1 {name=l_960_900 sig_type=std_logic lab=clear_n}
T {unit NAND, clear pulse} 840 950 0 0 0.2 0.2 {}
T {Wire load estimates} 1200 600 0 0 0.3 0.3 {}
C {capa.sym} 1200 750 0 0 {name=cw_up_late m=1 value=1f}
C {lab_pin.sym} 1200 720 0 0 {name=l_1200_720 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 1200 780 0 0 {name=l_1200_780 sig_type=std_logic lab=vss}
T {wire load estimate} 1160 800 0 0 0.15 0.15 {}
C {capa.sym} 1320 750 0 0 {name=cw_dn_late m=1 value=1f}
C {lab_pin.sym} 1320 720 0 0 {name=l_1320_720 sig_type=std_logic lab=dn_late}
C {lab_pin.sym} 1320 780 0 0 {name=l_1320_780 sig_type=std_logic lab=vss}
T {wire load estimate} 1280 800 0 0 0.15 0.15 {}
C {capa.sym} 1440 750 0 0 {name=cw_up_seen m=1 value=1f}
C {lab_pin.sym} 1440 720 0 0 {name=l_1440_720 sig_type=std_logic lab=up_seen}
C {lab_pin.sym} 1440 780 0 0 {name=l_1440_780 sig_type=std_logic lab=vss}
T {wire load estimate} 1400 800 0 0 0.15 0.15 {}
C {capa.sym} 1560 750 0 0 {name=cw_dn_seen m=1 value=1f}
C {lab_pin.sym} 1560 720 0 0 {name=l_1560_720 sig_type=std_logic lab=dn_seen}
C {lab_pin.sym} 1560 780 0 0 {name=l_1560_780 sig_type=std_logic lab=vss}
T {wire load estimate} 1520 800 0 0 0.15 0.15 {}
C {capa.sym} 1680 750 0 0 {name=cw_ref_n m=1 value=2f}
C {lab_pin.sym} 1680 720 0 0 {name=l_1680_720 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1680 780 0 0 {name=l_1680_780 sig_type=std_logic lab=vss}
T {wire load estimate} 1640 800 0 0 0.15 0.15 {}
C {capa.sym} 1800 750 0 0 {name=cw_clear_n m=1 value=2f}
C {lab_pin.sym} 1800 720 0 0 {name=l_1800_720 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 1800 780 0 0 {name=l_1800_780 sig_type=std_logic lab=vss}
T {wire load estimate} 1760 800 0 0 0.15 0.15 {}
