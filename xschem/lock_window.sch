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
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=cup_long model=cap_cmim spiceprefix=X m=1 w=2.02u l=2.02u}
C {lab_pin.sym} 600 -30 0 0 {name=l_600_-30 sig_type=std_logic lab=up_long_rc}
C {lab_pin.sym} 600 30 0 0 {name=l_600_30 sig_type=std_logic lab=vss}
T {6.1 fF, equal in both branches: with the node's 4 fF of wire the RC is that of 10 fF} 540 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=cup_short model=cap_cmim spiceprefix=X m=1 w=2.02u l=2.02u}
C {lab_pin.sym} 600 270 0 0 {name=l_600_270 sig_type=std_logic lab=up_short_rc}
C {lab_pin.sym} 600 330 0 0 {name=l_600_330 sig_type=std_logic lab=vss}
T {6.1 fF, equal in both branches: with the node's 4 fF of wire the RC is that of 10 fF} 540 350 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=cdn_long model=cap_cmim spiceprefix=X m=1 w=2.02u l=2.02u}
C {lab_pin.sym} 600 570 0 0 {name=l_600_570 sig_type=std_logic lab=dn_long_rc}
C {lab_pin.sym} 600 630 0 0 {name=l_600_630 sig_type=std_logic lab=vss}
T {6.1 fF, equal in both branches: with the node's 4 fF of wire the RC is that of 10 fF} 540 650 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=cdn_short model=cap_cmim spiceprefix=X m=1 w=2.02u l=2.02u}
C {lab_pin.sym} 600 870 0 0 {name=l_600_870 sig_type=std_logic lab=dn_short_rc}
C {lab_pin.sym} 600 930 0 0 {name=l_600_930 sig_type=std_logic lab=vss}
T {6.1 fF, equal in both branches: with the node's 4 fF of wire the RC is that of 10 fF} 540 950 0 0 0.2 0.2 {}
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
T {Wire loads} 2560 -160 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 2560 -110 0 0 0.15 0.15 {}
C {capa.sym} 2560 100 0 0 {name=cw_up_drive m=1 value=4f device="wire load"}
C {lab_pin.sym} 2560 70 0 0 {name=lw1 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 2560 130 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {4 fF: driver to both resistors 20 um at 0.21 fF/um, new} 2590 90 0 0 0.15 0.15 {}
C {capa.sym} 2560 210 0 0 {name=cw_dn_drive m=1 value=4f device="wire load"}
C {lab_pin.sym} 2560 180 0 0 {name=lw3 sig_type=std_logic lab=dn_drive}
C {lab_pin.sym} 2560 240 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {4 fF: as up_drive at 0.21 fF/um, new} 2590 200 0 0 0.15 0.15 {}
C {capa.sym} 2560 320 0 0 {name=cw_up_long_rc m=1 value=4f device="wire load"}
C {lab_pin.sym} 2560 290 0 0 {name=lw5 sig_type=std_logic lab=up_long_rc}
C {lab_pin.sym} 2560 350 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {4 fF: resistor, capacitor and threshold gate 12.5 um, top plate at 0.21 fF/um, new} 2590 310 0 0 0.15 0.15 {}
C {capa.sym} 2560 430 0 0 {name=cw_up_short_rc m=1 value=4f device="wire load"}
C {lab_pin.sym} 2560 400 0 0 {name=lw7 sig_type=std_logic lab=up_short_rc}
C {lab_pin.sym} 2560 460 0 0 {name=lw8 sig_type=std_logic lab=vss}
T {4 fF: as up_long_rc at 0.21 fF/um, new} 2590 420 0 0 0.15 0.15 {}
C {capa.sym} 2560 540 0 0 {name=cw_dn_long_rc m=1 value=4f device="wire load"}
C {lab_pin.sym} 2560 510 0 0 {name=lw9 sig_type=std_logic lab=dn_long_rc}
C {lab_pin.sym} 2560 570 0 0 {name=lw10 sig_type=std_logic lab=vss}
T {4 fF: as up_long_rc at 0.21 fF/um, new} 2590 530 0 0 0.15 0.15 {}
C {capa.sym} 2560 650 0 0 {name=cw_dn_short_rc m=1 value=4f device="wire load"}
C {lab_pin.sym} 2560 620 0 0 {name=lw11 sig_type=std_logic lab=dn_short_rc}
C {lab_pin.sym} 2560 680 0 0 {name=lw12 sig_type=std_logic lab=vss}
T {4 fF: as up_long_rc at 0.21 fF/um, new} 2590 640 0 0 0.15 0.15 {}
C {capa.sym} 2560 760 0 0 {name=cw_up_long_edge m=1 value=2f device="wire load"}
C {lab_pin.sym} 2560 730 0 0 {name=lw13 sig_type=std_logic lab=up_long_edge}
C {lab_pin.sym} 2560 790 0 0 {name=lw14 sig_type=std_logic lab=vss}
T {2 fF: threshold to request inverter 11 um at 0.21 fF/um, x2.0 on 1 fF} 2590 750 0 0 0.15 0.15 {}
C {capa.sym} 2560 870 0 0 {name=cw_up_short_edge m=1 value=2f device="wire load"}
C {lab_pin.sym} 2560 840 0 0 {name=lw15 sig_type=std_logic lab=up_short_edge}
C {lab_pin.sym} 2560 900 0 0 {name=lw16 sig_type=std_logic lab=vss}
T {2 fF: as up_long_edge at 0.21 fF/um, x2.0 on 1 fF} 2590 860 0 0 0.15 0.15 {}
C {capa.sym} 2560 980 0 0 {name=cw_dn_long_edge m=1 value=2f device="wire load"}
C {lab_pin.sym} 2560 950 0 0 {name=lw17 sig_type=std_logic lab=dn_long_edge}
C {lab_pin.sym} 2560 1010 0 0 {name=lw18 sig_type=std_logic lab=vss}
T {2 fF: as up_long_edge at 0.21 fF/um, x2.0 on 1 fF} 2590 970 0 0 0.15 0.15 {}
C {capa.sym} 2560 1090 0 0 {name=cw_dn_short_edge m=1 value=2f device="wire load"}
C {lab_pin.sym} 2560 1060 0 0 {name=lw19 sig_type=std_logic lab=dn_short_edge}
C {lab_pin.sym} 2560 1120 0 0 {name=lw20 sig_type=std_logic lab=vss}
T {2 fF: as up_long_edge at 0.21 fF/um, x2.0 on 1 fF} 2590 1080 0 0 0.15 0.15 {}
C {capa.sym} 2560 1200 0 0 {name=cw_up_long_n m=1 value=3f device="wire load"}
C {lab_pin.sym} 2560 1170 0 0 {name=lw21 sig_type=std_logic lab=up_long_n}
C {lab_pin.sym} 2560 1230 0 0 {name=lw22 sig_type=std_logic lab=vss}
T {3 fF: request to race latch 16 um at 0.21 fF/um, x3.0 on 1 fF} 2590 1190 0 0 0.15 0.15 {}
C {capa.sym} 2560 1310 0 0 {name=cw_up_short_n m=1 value=3f device="wire load"}
C {lab_pin.sym} 2560 1280 0 0 {name=lw23 sig_type=std_logic lab=up_short_n}
C {lab_pin.sym} 2560 1340 0 0 {name=lw24 sig_type=std_logic lab=vss}
T {3 fF: as up_long_n at 0.21 fF/um, x3.0 on 1 fF} 2590 1300 0 0 0.15 0.15 {}
C {capa.sym} 2560 1420 0 0 {name=cw_dn_long_n m=1 value=3f device="wire load"}
C {lab_pin.sym} 2560 1390 0 0 {name=lw25 sig_type=std_logic lab=dn_long_n}
C {lab_pin.sym} 2560 1450 0 0 {name=lw26 sig_type=std_logic lab=vss}
T {3 fF: as up_long_n at 0.21 fF/um, x3.0 on 1 fF} 2590 1410 0 0 0.15 0.15 {}
C {capa.sym} 2560 1530 0 0 {name=cw_dn_short_n m=1 value=3f device="wire load"}
C {lab_pin.sym} 2560 1500 0 0 {name=lw27 sig_type=std_logic lab=dn_short_n}
C {lab_pin.sym} 2560 1560 0 0 {name=lw28 sig_type=std_logic lab=vss}
T {3 fF: as up_long_n at 0.21 fF/um, x3.0 on 1 fF} 2590 1520 0 0 0.15 0.15 {}
C {capa.sym} 2560 1640 0 0 {name=cw_lead_up m=1 value=4f device="wire load"}
C {lab_pin.sym} 2560 1610 0 0 {name=lw29 sig_type=std_logic lab=lead_up}
C {lab_pin.sym} 2560 1670 0 0 {name=lw30 sig_type=std_logic lab=vss}
T {4 fF: latch cross and flip-flop clock 18 um, each side alike at 0.21 fF/um, x4.0 on 1 fF} 2590 1630 0 0 0.15 0.15 {}
C {capa.sym} 2560 1750 0 0 {name=cw_lead_dn m=1 value=4f device="wire load"}
C {lab_pin.sym} 2560 1720 0 0 {name=lw31 sig_type=std_logic lab=lead_dn}
C {lab_pin.sym} 2560 1780 0 0 {name=lw32 sig_type=std_logic lab=vss}
T {4 fF: as lead_up at 0.21 fF/um, x4.0 on 1 fF} 2590 1740 0 0 0.15 0.15 {}
C {capa.sym} 4060 100 0 0 {name=cw_lag_up m=1 value=4f device="wire load"}
C {lab_pin.sym} 4060 70 0 0 {name=lw33 sig_type=std_logic lab=lag_up}
C {lab_pin.sym} 4060 130 0 0 {name=lw34 sig_type=std_logic lab=vss}
T {4 fF: as lead_up at 0.21 fF/um, x4.0 on 1 fF} 4090 90 0 0 0.15 0.15 {}
C {capa.sym} 4060 210 0 0 {name=cw_lag_dn m=1 value=4f device="wire load"}
C {lab_pin.sym} 4060 180 0 0 {name=lw35 sig_type=std_logic lab=lag_dn}
C {lab_pin.sym} 4060 240 0 0 {name=lw36 sig_type=std_logic lab=vss}
T {4 fF: as lead_up at 0.21 fF/um, x4.0 on 1 fF} 4090 200 0 0 0.15 0.15 {}
C {capa.sym} 4060 320 0 0 {name=cw_up_seen m=1 value=3f device="wire load"}
C {lab_pin.sym} 4060 290 0 0 {name=lw37 sig_type=std_logic lab=up_seen}
C {lab_pin.sym} 4060 350 0 0 {name=lw38 sig_type=std_logic lab=vss}
T {3 fF: flip-flop to gate 16 um at 0.21 fF/um, x3.0 on 1 fF} 4090 310 0 0 0.15 0.15 {}
C {capa.sym} 4060 430 0 0 {name=cw_dn_seen m=1 value=3f device="wire load"}
C {lab_pin.sym} 4060 400 0 0 {name=lw39 sig_type=std_logic lab=dn_seen}
C {lab_pin.sym} 4060 460 0 0 {name=lw40 sig_type=std_logic lab=vss}
T {3 fF: as up_seen at 0.21 fF/um, x3.0 on 1 fF} 4090 420 0 0 0.15 0.15 {}
C {capa.sym} 4060 540 0 0 {name=cw_miss m=1 value=3f device="wire load"}
C {lab_pin.sym} 4060 510 0 0 {name=lw41 sig_type=std_logic lab=miss}
C {lab_pin.sym} 4060 570 0 0 {name=lw42 sig_type=std_logic lab=vss}
T {3 fF: gate to sampling flip-flop 14 um at 0.21 fF/um, new} 4090 530 0 0 0.15 0.15 {}
C {capa.sym} 4060 650 0 0 {name=cw_ref_n m=1 value=4f device="wire load"}
C {lab_pin.sym} 4060 620 0 0 {name=lw43 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 4060 680 0 0 {name=lw44 sig_type=std_logic lab=vss}
T {4 fF: inverter to sampling clock and delay 21 um at 0.21 fF/um, x2.0 on 2 fF} 4090 640 0 0 0.15 0.15 {}
C {capa.sym} 4060 760 0 0 {name=cw_clear_start m=1 value=4f device="wire load"}
C {lab_pin.sym} 4060 730 0 0 {name=lw45 sig_type=std_logic lab=clear_start}
C {lab_pin.sym} 4060 790 0 0 {name=lw46 sig_type=std_logic lab=vss}
T {4 fF: delay to delay and gate 19 um at 0.21 fF/um, new} 4090 750 0 0 0.15 0.15 {}
C {capa.sym} 4060 870 0 0 {name=cw_clear_late m=1 value=2f device="wire load"}
C {lab_pin.sym} 4060 840 0 0 {name=lw47 sig_type=std_logic lab=clear_late}
C {lab_pin.sym} 4060 900 0 0 {name=lw48 sig_type=std_logic lab=vss}
T {2 fF: delay to inverter 11 um at 0.21 fF/um, new} 4090 860 0 0 0.15 0.15 {}
C {capa.sym} 4060 980 0 0 {name=cw_clear_stop m=1 value=2f device="wire load"}
C {lab_pin.sym} 4060 950 0 0 {name=lw49 sig_type=std_logic lab=clear_stop}
C {lab_pin.sym} 4060 1010 0 0 {name=lw50 sig_type=std_logic lab=vss}
T {2 fF: inverter to gate 11 um at 0.21 fF/um, new} 4090 970 0 0 0.15 0.15 {}
C {capa.sym} 4060 1090 0 0 {name=cw_clear_n m=1 value=7f device="wire load"}
C {lab_pin.sym} 4060 1060 0 0 {name=lw51 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 4060 1120 0 0 {name=lw52 sig_type=std_logic lab=vss}
T {7 fF: gate to both flip-flop resets 34 um at 0.21 fF/um, x3.5 on 2 fF} 4090 1080 0 0 0.15 0.15 {}
C {capa.sym} 4060 1200 0 0 {name=cw_late m=1 value=25f device="wire load"}
C {lab_pin.sym} 4060 1170 0 0 {name=lw53 sig_type=std_logic lab=late}
C {lab_pin.sym} 4060 1230 0 0 {name=lw54 sig_type=std_logic lab=vss}
T {25 fF: 150 um to the logic at 0.15 fF/um, new} 4090 1190 0 0 0.15 0.15 {}
