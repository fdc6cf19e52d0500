v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {M1: 0.9 um, six times the minimum width, so its current into bit 9 is at least twice that of
bit 8's minimum NMOS (2.3 times at tt and at ss, -40 C). When bit 9 falls as bit 8 rises, the top
plate then dips less than 12 mV at the corners and process skews, where a minimum PMOS lets it fall
0.2 V below a sampled value 5% above VSS (A 53-nW 9.1-ENOB 1-kS/s SAR ADC in 0.13-um CMOS for
Medical Implant Devices, Section III-B).} -200 140 0 0 0.3 0.3 {}
T {M2: minimum size. On the N side it lowers bit 9 against bit 8's weaker minimum PMOS, so top_n
rises less than 11 mV above its sampled value (sf, 85 C).} -200 300 0 0 0.3 0.3 {}
