v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buf.sch  reference clock buffer of kit cells} 0 -360 0 0 0.4 0.4 {}
T {Ports} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} 40 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -180 0 0 {name=p3 lab=in}
C {opin.sym} 40 -150 0 0 {name=p4 lab=out}
C {opin.sym} 40 -120 0 0 {name=p5 lab=det}
T {Two stages, two branches} 300 -300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 340 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 300 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 380 -200 0 0 {name=l2 lab=mid}
T {buf_2: one cell load on the reference pad} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 540 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 500 -200 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 580 -200 0 0 {name=l4 lab=out}
T {buf_4: logic clock and amp_det clock, 23 fF here and 45 fF in amp_det} 500 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 540 -60 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 500 -60 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 580 -60 0 0 {name=l6 lab=det}
T {buf_4: PFD and lock window only. On the shared net the PFD saw a 100 ps edge (20 to 80 %) against
29 ps on fb from tspc_div16, and its flip-flops' clock-to-Q differed by 31 ps at tt. This branch gives 29 ps.} 500 -20 0 0 0.2 0.2 {}
T {Wire loads} 1180 -240 0 0 0.3 0.3 {}
T {Scaled from the drawn divider's extraction: 0.21 fF/um among neighbouring tracks (div2 mn, 31.3 fF on 150 um of metal),
0.15 fF/um alone on upper metal (div2 ckp, 11.8 fF on 76 um), 0.23 fF/um over gate rows (div2 ib_cml, 20.9 fF on 90 um),
2.2 fF a bottom plate and 1.3 fF a top plate of cap_cmim (div2 inp and ckp). A strip counts its finger and 3.5 um, a gate contact 3 um.} 1180 -190 0 0 0.15 0.15 {}
C {capa.sym} 1180 20 0 0 {name=Cw1 m=1 value=5f device="wire load"}
C {lab_pin.sym} 1180 -10 0 0 {name=lw1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1180 50 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {5 fF kept: buf_2 to both buf_4 in adjacent cells, where 11 um at 0.21 fF/um gives 2 fF} 1210 10 0 0 0.15 0.15 {}
C {capa.sym} 1180 130 0 0 {name=Cw2 m=1 value=23f device="wire load"}
C {lab_pin.sym} 1180 100 0 0 {name=lw3 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 160 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {23 fF: 150 um to the logic clock at 0.15 fF/um} 1210 120 0 0 0.15 0.15 {}
C {capa.sym} 1180 240 0 0 {name=Cw3 m=1 value=9f device="wire load"}
C {lab_pin.sym} 1180 210 0 0 {name=lw5 sig_type=std_logic lab=det}
C {lab_pin.sym} 1180 270 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {9 fF: 60 um to the detector and lock window at 0.15 fF/um, about fb's 7 fF from tspc_div16} 1210 230 0 0 0.15 0.15 {}
