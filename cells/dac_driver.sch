v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: minimum width and length. Bit 8, the largest bit
on this driver, settles to 0.1 LSB in 0.13 us at ss, -40 C,
a small part of half a clock (4.17 us).} 240 -80 0 0 0.3 0.3 {}
N -60 -60 -20 -60 {lab=in}
N -60 -60 -60 0 {lab=in}
N -60 0 -60 60 {lab=in}
N -60 60 -20 60 {lab=in}
N -160 0 -60 0 {lab=in}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 160 0 {lab=out}
N 20 -130 20 -90 {lab=vdd}
N 20 -60 100 -60 {lab=vdd}
N 100 -130 100 -60 {lab=vdd}
N -160 -130 20 -130 {lab=vdd}
N 20 -130 100 -130 {lab=vdd}
N 20 90 20 130 {lab=vss}
N 20 60 100 60 {lab=vss}
N 100 60 100 130 {lab=vss}
N -160 130 20 130 {lab=vss}
N 20 130 100 130 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {opin.sym} 160 0 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -130 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 130 0 1 {name=p4 lab=vss}
