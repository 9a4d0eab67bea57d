v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lock_window.sch          Up/dn width difference against the lock window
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
T {up edge through a long and a short RC} 200 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 150 0 0 {name=xup_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 150 0 0 {name=l_260_150 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 150 0 1 {name=l_340_150 sig_type=std_logic lab=up_drive}
T {x4 drive, both branches in parallel} 240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=rup_long model=rppd body=vss spiceprefix=X b=0 m=1 w=0.5u l=14.5u}
C {lab_pin.sym} 450 -30 0 0 {name=l_450_-30 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 450 30 0 0 {name=l_450_30 sig_type=std_logic lab=up_long_rc}
T {7.5 kohm, long branch, sets the window} 390 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=cup_long model=cap_cmim spiceprefix=X m=1 w=2.6u l=2.6u}
C {lab_pin.sym} 600 -30 0 0 {name=l_600_-30 sig_type=std_logic lab=up_long_rc}
C {lab_pin.sym} 600 30 0 0 {name=l_600_30 sig_type=std_logic lab=vss}
T {10 fF, equal in both branches} 540 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 750 0 0 0 {name=xup_long_threshold VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 0 0 0 {name=l_710_0 sig_type=std_logic lab=up_long_rc}
C {lab_pin.sym} 790 0 0 1 {name=l_790_0 sig_type=std_logic lab=up_long_edge}
T {x4, sharp switching on the slow ramp} 690 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 0 0 0 {name=xup_long_request VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 0 0 0 {name=l_910_0 sig_type=std_logic lab=up_long_edge}
C {lab_pin.sym} 990 0 0 1 {name=l_990_0 sig_type=std_logic lab=up_long_n}
T {unit stage, light load on the threshold} 890 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 300 0 0 {name=rup_short model=rppd body=vss spiceprefix=X b=0 m=1 w=0.5u l=8.0u}
C {lab_pin.sym} 450 270 0 0 {name=l_450_270 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 450 330 0 0 {name=l_450_330 sig_type=std_logic lab=up_short_rc}
T {4.2 kohm, keeps this ramp slow as well} 390 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=cup_short model=cap_cmim spiceprefix=X m=1 w=2.6u l=2.6u}
C {lab_pin.sym} 600 270 0 0 {name=l_600_270 sig_type=std_logic lab=up_short_rc}
C {lab_pin.sym} 600 330 0 0 {name=l_600_330 sig_type=std_logic lab=vss}
T {10 fF, equal in both branches} 540 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 750 300 0 0 {name=xup_short_threshold VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 300 0 0 {name=l_710_300 sig_type=std_logic lab=up_short_rc}
C {lab_pin.sym} 790 300 0 1 {name=l_790_300 sig_type=std_logic lab=up_short_edge}
T {x4, sharp switching on the slow ramp} 690 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 300 0 0 {name=xup_short_request VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 300 0 0 {name=l_910_300 sig_type=std_logic lab=up_short_edge}
C {lab_pin.sym} 990 300 0 1 {name=l_990_300 sig_type=std_logic lab=up_short_n}
T {unit stage, light load on the threshold} 890 350 0 0 0.2 0.2 {}
T {dn edge through a long and a short RC} 200 520 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 750 0 0 {name=xdn_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 750 0 0 {name=l_260_750 sig_type=std_logic lab=dn}
C {lab_pin.sym} 340 750 0 1 {name=l_340_750 sig_type=std_logic lab=dn_drive}
T {x4 drive, both branches in parallel} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 600 0 0 {name=rdn_long model=rppd body=vss spiceprefix=X b=0 m=1 w=0.5u l=14.5u}
C {lab_pin.sym} 450 570 0 0 {name=l_450_570 sig_type=std_logic lab=dn_drive}
C {lab_pin.sym} 450 630 0 0 {name=l_450_630 sig_type=std_logic lab=dn_long_rc}
T {7.5 kohm, long branch, sets the window} 390 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=cdn_long model=cap_cmim spiceprefix=X m=1 w=2.6u l=2.6u}
C {lab_pin.sym} 600 570 0 0 {name=l_600_570 sig_type=std_logic lab=dn_long_rc}
C {lab_pin.sym} 600 630 0 0 {name=l_600_630 sig_type=std_logic lab=vss}
T {10 fF, equal in both branches} 540 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 750 600 0 0 {name=xdn_long_threshold VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 600 0 0 {name=l_710_600 sig_type=std_logic lab=dn_long_rc}
C {lab_pin.sym} 790 600 0 1 {name=l_790_600 sig_type=std_logic lab=dn_long_edge}
T {x4, sharp switching on the slow ramp} 690 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 600 0 0 {name=xdn_long_request VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 600 0 0 {name=l_910_600 sig_type=std_logic lab=dn_long_edge}
C {lab_pin.sym} 990 600 0 1 {name=l_990_600 sig_type=std_logic lab=dn_long_n}
T {unit stage, light load on the threshold} 890 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 900 0 0 {name=rdn_short model=rppd body=vss spiceprefix=X b=0 m=1 w=0.5u l=8.0u}
C {lab_pin.sym} 450 870 0 0 {name=l_450_870 sig_type=std_logic lab=dn_drive}
C {lab_pin.sym} 450 930 0 0 {name=l_450_930 sig_type=std_logic lab=dn_short_rc}
T {4.2 kohm, keeps this ramp slow as well} 390 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=cdn_short model=cap_cmim spiceprefix=X m=1 w=2.6u l=2.6u}
C {lab_pin.sym} 600 870 0 0 {name=l_600_870 sig_type=std_logic lab=dn_short_rc}
C {lab_pin.sym} 600 930 0 0 {name=l_600_930 sig_type=std_logic lab=vss}
T {10 fF, equal in both branches} 540 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 750 900 0 0 {name=xdn_short_threshold VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 900 0 0 {name=l_710_900 sig_type=std_logic lab=dn_short_rc}
C {lab_pin.sym} 790 900 0 1 {name=l_790_900 sig_type=std_logic lab=dn_short_edge}
T {x4, sharp switching on the slow ramp} 690 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 900 0 0 {name=xdn_short_request VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 900 0 0 {name=l_910_900 sig_type=std_logic lab=dn_short_edge}
C {lab_pin.sym} 990 900 0 1 {name=l_990_900 sig_type=std_logic lab=dn_short_n}
T {unit stage, light load on the threshold} 890 950 0 0 0.2 0.2 {}
T {Which edge came first} 1200 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 0 0 0 {name=xlead_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 -20 0 0 {name=l_1240_-20 sig_type=std_logic lab=up_long_n}
C {lab_pin.sym} 1240 20 0 0 {name=l_1240_20 sig_type=std_logic lab=lead_dn}
C {lab_pin.sym} 1360 0 0 1 {name=l_1360_0 sig_type=std_logic lab=lead_up}
T {unit NOR, symmetric, so no setup time} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 150 0 0 {name=xlead_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 130 0 0 {name=l_1240_130 sig_type=std_logic lab=dn_short_n}
C {lab_pin.sym} 1240 170 0 0 {name=l_1240_170 sig_type=std_logic lab=lead_up}
C {lab_pin.sym} 1360 150 0 1 {name=l_1360_150 sig_type=std_logic lab=lead_dn}
T {unit NOR, symmetric, so no setup time} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 600 0 0 {name=xlag_dn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 580 0 0 {name=l_1240_580 sig_type=std_logic lab=dn_long_n}
C {lab_pin.sym} 1240 620 0 0 {name=l_1240_620 sig_type=std_logic lab=lag_up}
C {lab_pin.sym} 1360 600 0 1 {name=l_1360_600 sig_type=std_logic lab=lag_dn}
T {unit NOR, symmetric, so no setup time} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 750 0 0 {name=xlag_up VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 730 0 0 {name=l_1240_730 sig_type=std_logic lab=up_short_n}
C {lab_pin.sym} 1240 770 0 0 {name=l_1240_770 sig_type=std_logic lab=lag_dn}
C {lab_pin.sym} 1360 750 0 1 {name=l_1360_750 sig_type=std_logic lab=lag_up}
T {unit NOR, symmetric, so no setup time} 1240 800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 150 0 0 {name=xdn_seen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 130 0 0 {name=l_1510_130 sig_type=std_logic lab=lead_dn}
C {lab_pin.sym} 1510 150 0 0 {name=l_1510_150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1510 170 0 0 {name=l_1510_170 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 1690 130 0 1 {name=l_1690_130 sig_type=std_logic lab=dn_seen}
C {lab_pin.sym} 1690 150 0 1 {name=l_1690_150 sig_type=std_logic lab=dn_seen_n}
T {kit flip-flop, set by the grant} 1540 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 750 0 0 {name=xup_seen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 730 0 0 {name=l_1510_730 sig_type=std_logic lab=lag_up}
C {lab_pin.sym} 1510 750 0 0 {name=l_1510_750 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1510 770 0 0 {name=l_1510_770 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 1690 730 0 1 {name=l_1690_730 sig_type=std_logic lab=up_seen}
C {lab_pin.sym} 1690 750 0 1 {name=l_1690_750 sig_type=std_logic lab=up_seen_n}
T {kit flip-flop, set by the grant} 1540 800 0 0 0.2 0.2 {}
T {Per-cycle sample and clear} 200 1220 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1900 450 0 0 {name=xmiss VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1840 430 0 0 {name=l_1840_430 sig_type=std_logic lab=dn_seen}
C {lab_pin.sym} 1840 470 0 0 {name=l_1840_470 sig_type=std_logic lab=up_seen}
C {lab_pin.sym} 1960 450 0 1 {name=l_1960_450 sig_type=std_logic lab=miss}
T {unit NAND, either edge outside} 1840 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1300 0 0 {name=xref VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 1300 0 0 {name=l_260_1300 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 1300 0 1 {name=l_340_1300 sig_type=std_logic lab=ref_n}
T {unit stage, one clock load} 240 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 550 1320 0 0 {name=xsample VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1300 0 0 {name=l_460_1300 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 460 1320 0 0 {name=l_460_1320 sig_type=std_logic lab=miss}
C {lab_pin.sym} 460 1340 0 0 {name=l_460_1340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1300 0 1 {name=l_640_1300 sig_type=std_logic lab=late}
C {lab_pin.sym} 640 1320 0 1 {name=l_640_1320 sig_type=std_logic lab=late_n}
T {kit flip-flop, full-cycle output} 490 1370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 1500 0 0 {name=xclear1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 1500 0 0 {name=l_260_1500 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 340 1500 0 1 {name=l_340_1500 sig_type=std_logic lab=clear_start}
T {holds the clear off past the sample} 240 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 1500 0 0 {name=xclear2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1500 0 0 {name=l_460_1500 sig_type=std_logic lab=clear_start}
C {lab_pin.sym} 540 1500 0 1 {name=l_540_1500 sig_type=std_logic lab=clear_late}
T {pulse long enough to clear a held flop} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 1500 0 0 {name=xclear3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 1500 0 0 {name=l_660_1500 sig_type=std_logic lab=clear_late}
C {lab_pin.sym} 740 1500 0 1 {name=l_740_1500 sig_type=std_logic lab=clear_stop}
T {unit stage} 640 1550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 1500 0 0 {name=xclear4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 1480 0 0 {name=l_840_1480 sig_type=std_logic lab=clear_start}
C {lab_pin.sym} 840 1520 0 0 {name=l_840_1520 sig_type=std_logic lab=clear_stop}
C {lab_pin.sym} 960 1500 0 1 {name=l_960_1500 sig_type=std_logic lab=clear_n}
T {unit NAND, clear pulse} 840 1550 0 0 0.2 0.2 {}
T {Wire load estimates} 1200 1220 0 0 0.3 0.3 {}
C {capa.sym} 1200 1350 0 0 {name=cw_up_long_edge m=1 value=1f}
C {lab_pin.sym} 1200 1320 0 0 {name=l_1200_1320 sig_type=std_logic lab=up_long_edge}
C {lab_pin.sym} 1200 1380 0 0 {name=l_1200_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 1160 1400 0 0 0.15 0.15 {}
C {capa.sym} 1320 1350 0 0 {name=cw_up_short_edge m=1 value=1f}
C {lab_pin.sym} 1320 1320 0 0 {name=l_1320_1320 sig_type=std_logic lab=up_short_edge}
C {lab_pin.sym} 1320 1380 0 0 {name=l_1320_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 1280 1400 0 0 0.15 0.15 {}
C {capa.sym} 1440 1350 0 0 {name=cw_dn_long_edge m=1 value=1f}
C {lab_pin.sym} 1440 1320 0 0 {name=l_1440_1320 sig_type=std_logic lab=dn_long_edge}
C {lab_pin.sym} 1440 1380 0 0 {name=l_1440_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 1400 1400 0 0 0.15 0.15 {}
C {capa.sym} 1560 1350 0 0 {name=cw_dn_short_edge m=1 value=1f}
C {lab_pin.sym} 1560 1320 0 0 {name=l_1560_1320 sig_type=std_logic lab=dn_short_edge}
C {lab_pin.sym} 1560 1380 0 0 {name=l_1560_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 1520 1400 0 0 0.15 0.15 {}
C {capa.sym} 1680 1350 0 0 {name=cw_up_long_n m=1 value=1f}
C {lab_pin.sym} 1680 1320 0 0 {name=l_1680_1320 sig_type=std_logic lab=up_long_n}
C {lab_pin.sym} 1680 1380 0 0 {name=l_1680_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 1640 1400 0 0 0.15 0.15 {}
C {capa.sym} 1800 1350 0 0 {name=cw_up_short_n m=1 value=1f}
C {lab_pin.sym} 1800 1320 0 0 {name=l_1800_1320 sig_type=std_logic lab=up_short_n}
C {lab_pin.sym} 1800 1380 0 0 {name=l_1800_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 1760 1400 0 0 0.15 0.15 {}
C {capa.sym} 1920 1350 0 0 {name=cw_dn_long_n m=1 value=1f}
C {lab_pin.sym} 1920 1320 0 0 {name=l_1920_1320 sig_type=std_logic lab=dn_long_n}
C {lab_pin.sym} 1920 1380 0 0 {name=l_1920_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 1880 1400 0 0 0.15 0.15 {}
C {capa.sym} 2040 1350 0 0 {name=cw_dn_short_n m=1 value=1f}
C {lab_pin.sym} 2040 1320 0 0 {name=l_2040_1320 sig_type=std_logic lab=dn_short_n}
C {lab_pin.sym} 2040 1380 0 0 {name=l_2040_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2000 1400 0 0 0.15 0.15 {}
C {capa.sym} 2160 1350 0 0 {name=cw_lead_up m=1 value=1f}
C {lab_pin.sym} 2160 1320 0 0 {name=l_2160_1320 sig_type=std_logic lab=lead_up}
C {lab_pin.sym} 2160 1380 0 0 {name=l_2160_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2120 1400 0 0 0.15 0.15 {}
C {capa.sym} 2280 1350 0 0 {name=cw_lead_dn m=1 value=1f}
C {lab_pin.sym} 2280 1320 0 0 {name=l_2280_1320 sig_type=std_logic lab=lead_dn}
C {lab_pin.sym} 2280 1380 0 0 {name=l_2280_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2240 1400 0 0 0.15 0.15 {}
C {capa.sym} 2400 1350 0 0 {name=cw_lag_up m=1 value=1f}
C {lab_pin.sym} 2400 1320 0 0 {name=l_2400_1320 sig_type=std_logic lab=lag_up}
C {lab_pin.sym} 2400 1380 0 0 {name=l_2400_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2360 1400 0 0 0.15 0.15 {}
C {capa.sym} 2520 1350 0 0 {name=cw_lag_dn m=1 value=1f}
C {lab_pin.sym} 2520 1320 0 0 {name=l_2520_1320 sig_type=std_logic lab=lag_dn}
C {lab_pin.sym} 2520 1380 0 0 {name=l_2520_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2480 1400 0 0 0.15 0.15 {}
C {capa.sym} 2640 1350 0 0 {name=cw_up_seen m=1 value=1f}
C {lab_pin.sym} 2640 1320 0 0 {name=l_2640_1320 sig_type=std_logic lab=up_seen}
C {lab_pin.sym} 2640 1380 0 0 {name=l_2640_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2600 1400 0 0 0.15 0.15 {}
C {capa.sym} 2760 1350 0 0 {name=cw_dn_seen m=1 value=1f}
C {lab_pin.sym} 2760 1320 0 0 {name=l_2760_1320 sig_type=std_logic lab=dn_seen}
C {lab_pin.sym} 2760 1380 0 0 {name=l_2760_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2720 1400 0 0 0.15 0.15 {}
C {capa.sym} 2880 1350 0 0 {name=cw_ref_n m=1 value=2f}
C {lab_pin.sym} 2880 1320 0 0 {name=l_2880_1320 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 2880 1380 0 0 {name=l_2880_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2840 1400 0 0 0.15 0.15 {}
C {capa.sym} 3000 1350 0 0 {name=cw_clear_n m=1 value=2f}
C {lab_pin.sym} 3000 1320 0 0 {name=l_3000_1320 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 3000 1380 0 0 {name=l_3000_1380 sig_type=std_logic lab=vss}
T {wire load estimate} 2960 1400 0 0 0.15 0.15 {}
