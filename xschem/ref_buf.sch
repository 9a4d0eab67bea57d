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
T {Two stages} 300 -300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 340 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 300 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 380 -200 0 0 {name=l2 lab=mid}
T {buf_2: one cell load on the reference pad} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 540 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 500 -200 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 580 -200 0 0 {name=l4 lab=out}
T {buf_4: PFD, lock window and logic clock, about 30 fF} 500 -160 0 0 0.2 0.2 {}
C {capa.sym} 420 -120 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 420 -150 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 420 -90 0 0 {name=l6 lab=vss}
T {wire load estimate} 440 -130 0 0 0.2 0.2 {}
