v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 1.35 um, 3.5 to 3.9 times the current of bit 8's minimum NMOS at
tt, ss_cold and ff_hot, so the top plate does not dip when bit 9 rises as
bit 8 falls (A 53-nW 9.1-ENOB 1-kS/s SAR ADC in 0.13-um CMOS for Medical
Implant Devices, Section III-B). The other plates hang on minimum drivers,
so a faster M1 lifts the whole array with bit 9's edge: at 1.5 um the top
plate passed VDD by 11 mV at the MSB step of an input just below zero and
by up to 41 mV at the preset after a code below 30. A slower M1 lets bit
9's plate go while bits 8 to 0 fall together at the N side's preset: at
1.2 um the top plate dipped 45 mV below VSS after a 0.98 VDD input, and by
270 mV at 0.6 um, where both MSB edges would land together. Figures from
a short deck of the core on the extracted array at ff_hot.} 240 -240 0 0 0.3 0.3 {}
T {M2: 0.4 um, about half of M1 in current. At the preset bits 8 to 0 rise
together and lift bit 9's plate through the floating top plate, so a
minimum NMOS let the top plate overshoot the previous sample by 120 mV.
Much wider, its own fall pushes the plates of bits 8 and 7 and the top
plate undershoots instead; 0.3 to 0.45 um kept the sampling device
within VDD at tt.} 240 40 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {opin.sym} 160 0 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -130 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 130 0 1 {name=p4 lab=vss}
