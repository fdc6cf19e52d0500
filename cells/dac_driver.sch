v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=out}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {opin.sym} 200 -100 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=vss}
T {M1, M2: minimum width and length. Bit 8, the largest bit on this driver, settles to 0.1 LSB
in 0.13 us at ss, -40 C, a small part of half a clock (4.17 us).} -200 140 0 0 0.3 0.3 {}
