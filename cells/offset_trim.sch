v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRIM BIT INVERTERS} 0 -520 0 0 0.3 0.3 {}
T {Bit k switches its xp capacitor in while trimk is low and its xn capacitor in while trimk is high.
A capacitor is in when its channel sits at VSS under an integration node near VDD, and out when
its channel sits at VDD, so raising the code moves capacitance from xp to xn and the offset falls.} 0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=trim4}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=trim4_b}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=trim4}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=trim4_b}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l9 lab=trim3}
C {lab_pin.sym} 220 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=trim3_b}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -250 0 0 {name=l13 lab=trim3}
C {lab_pin.sym} 220 -280 0 1 {name=l14 lab=trim3_b}
C {lab_pin.sym} 220 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -250 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l17 lab=trim2}
C {lab_pin.sym} 420 -430 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=trim2_b}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l21 lab=trim2}
C {lab_pin.sym} 420 -280 0 1 {name=l22 lab=trim2_b}
C {lab_pin.sym} 420 -220 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 -250 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l25 lab=trim1}
C {lab_pin.sym} 620 -430 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=trim1_b}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l29 lab=trim1}
C {lab_pin.sym} 620 -280 0 1 {name=l30 lab=trim1_b}
C {lab_pin.sym} 620 -220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -250 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l33 lab=trim0}
C {lab_pin.sym} 820 -430 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l35 lab=trim0_b}
C {lab_pin.sym} 820 -400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -250 0 0 {name=l37 lab=trim0}
C {lab_pin.sym} 820 -280 0 1 {name=l38 lab=trim0_b}
C {lab_pin.sym} 820 -220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -250 0 1 {name=l40 lab=vss}
T {MP0 to MP4, MN0 to MN4: minimum inverters, because each drives a static capacitor channel} 0 -180 0 0 0.2 0.2 {}
T {CAPACITORS ON XP} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCP4 l=0.45u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 20 -30 0 1 {name=l42 lab=trim4}
C {lab_pin.sym} 20 30 0 1 {name=l43 lab=trim4}
C {lab_pin.sym} 20 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCP3 l=0.45u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 220 -30 0 1 {name=l46 lab=trim3}
C {lab_pin.sym} 220 30 0 1 {name=l47 lab=trim3}
C {lab_pin.sym} 220 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCP2 l=0.45u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l49 lab=xp}
C {lab_pin.sym} 420 -30 0 1 {name=l50 lab=trim2}
C {lab_pin.sym} 420 30 0 1 {name=l51 lab=trim2}
C {lab_pin.sym} 420 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCP1 l=0.45u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 620 -30 0 1 {name=l54 lab=trim1}
C {lab_pin.sym} 620 30 0 1 {name=l55 lab=trim1}
C {lab_pin.sym} 620 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MCP0 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 820 -30 0 1 {name=l58 lab=trim0}
C {lab_pin.sym} 820 30 0 1 {name=l59 lab=trim0}
C {lab_pin.sym} 820 0 0 1 {name=l60 lab=vss}
T {CAPACITORS ON XN} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MCN4 l=0.45u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l61 lab=xn}
C {lab_pin.sym} 20 220 0 1 {name=l62 lab=trim4_b}
C {lab_pin.sym} 20 280 0 1 {name=l63 lab=trim4_b}
C {lab_pin.sym} 20 250 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MCN3 l=0.45u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l65 lab=xn}
C {lab_pin.sym} 220 220 0 1 {name=l66 lab=trim3_b}
C {lab_pin.sym} 220 280 0 1 {name=l67 lab=trim3_b}
C {lab_pin.sym} 220 250 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MCN2 l=0.45u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l69 lab=xn}
C {lab_pin.sym} 420 220 0 1 {name=l70 lab=trim2_b}
C {lab_pin.sym} 420 280 0 1 {name=l71 lab=trim2_b}
C {lab_pin.sym} 420 250 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MCN1 l=0.45u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l73 lab=xn}
C {lab_pin.sym} 620 220 0 1 {name=l74 lab=trim1_b}
C {lab_pin.sym} 620 280 0 1 {name=l75 lab=trim1_b}
C {lab_pin.sym} 620 250 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MCN0 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l77 lab=xn}
C {lab_pin.sym} 820 220 0 1 {name=l78 lab=trim0_b}
C {lab_pin.sym} 820 280 0 1 {name=l79 lab=trim0_b}
C {lab_pin.sym} 820 250 0 1 {name=l80 lab=vss}
T {MCP0 to MCP4, MCN0 to MCN4: 2^k fingers of 0.15 x 0.45 um each. One finger moves about 0.7 fF between
the nodes, which is about 0.6 mV of offset at 27 C (1.22 mV a code on average, +-19.5 mV over the codes,
7 sigma of the untrimmed offset; 20 samples, tt).
Equal fingers keep the binary ratio exact in the model, so the code stays monotonic.} 0 330 0 0 0.2 0.2 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=xp}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=xn}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=trim4}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=trim3}
C {ipin.sym} -300 -340 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=trim1}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=trim0}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p9 lab=vss}
