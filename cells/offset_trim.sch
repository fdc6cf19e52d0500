v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit k switches its xp capacitor in while trimk is low and its xn capacitor in while trimk is high.
A capacitor is in when its channel sits at VSS under an integration node near VDD, and out when
its channel sits at VDD, so raising the code moves capacitance from xp to xn and the offset falls.} -330 -820 0 0 0.2 0.2 {}
T {TRIM BIT INVERTERS} -1000 -720 0 0 0.3 0.3 {}
T {MP0 to MP4, MN0 to MN4: minimum inverters,
because each drives a static capacitor channel} -1000 620 0 0 0.2 0.2 {}
T {CAPACITORS ON XP} -330 -720 0 0 0.3 0.3 {}
T {CAPACITORS ON XN} 60 -720 0 0 0.3 0.3 {}
T {MCP0 to MCP4, MCN0 to MCN4: 2^k fingers of 0.15 x 0.45 um each. One finger moves about 0.7 fF between
the nodes, which is about 0.6 mV of offset at 27 C (1.22 mV a code on average, +-19.5 mV over the codes,
7 sigma of the untrimmed offset; 20 samples, tt).
Equal fingers keep the binary ratio exact in the model, so the code stays monotonic.} -330 620 0 0 0.2 0.2 {}
N -1000 -480 -920 -480 {lab=trim4}
N -920 -480 -860 -480 {lab=trim4}
N -860 -520 -820 -520 {lab=trim4}
N -860 -520 -860 -480 {lab=trim4}
N -860 -480 -860 -440 {lab=trim4}
N -860 -440 -820 -440 {lab=trim4}
N -920 -600 -920 -480 {lab=trim4}
N -920 -600 -270 -600 {lab=trim4}
N -270 -600 -270 -530 {lab=trim4}
N -780 -490 -780 -480 {lab=trim4_b}
N -780 -480 -780 -470 {lab=trim4_b}
N -780 -480 -620 -480 {lab=trim4_b}
N -780 -570 -780 -550 {lab=vdd}
N -780 -520 -700 -520 {lab=vdd}
N -700 -570 -700 -520 {lab=vdd}
N -840 -570 -780 -570 {lab=vdd}
N -780 -570 -700 -570 {lab=vdd}
N -780 -410 -780 -390 {lab=vss}
N -780 -440 -700 -440 {lab=vss}
N -700 -440 -700 -390 {lab=vss}
N -840 -390 -780 -390 {lab=vss}
N -780 -390 -700 -390 {lab=vss}
N -1000 -240 -920 -240 {lab=trim3}
N -920 -240 -860 -240 {lab=trim3}
N -860 -280 -820 -280 {lab=trim3}
N -860 -280 -860 -240 {lab=trim3}
N -860 -240 -860 -200 {lab=trim3}
N -860 -200 -820 -200 {lab=trim3}
N -920 -360 -920 -240 {lab=trim3}
N -920 -360 -270 -360 {lab=trim3}
N -270 -360 -270 -290 {lab=trim3}
N -780 -250 -780 -240 {lab=trim3_b}
N -780 -240 -780 -230 {lab=trim3_b}
N -780 -240 -620 -240 {lab=trim3_b}
N -780 -330 -780 -310 {lab=vdd}
N -780 -280 -700 -280 {lab=vdd}
N -700 -330 -700 -280 {lab=vdd}
N -840 -330 -780 -330 {lab=vdd}
N -780 -330 -700 -330 {lab=vdd}
N -780 -170 -780 -150 {lab=vss}
N -780 -200 -700 -200 {lab=vss}
N -700 -200 -700 -150 {lab=vss}
N -840 -150 -780 -150 {lab=vss}
N -780 -150 -700 -150 {lab=vss}
N -1000 0 -920 0 {lab=trim2}
N -920 0 -860 0 {lab=trim2}
N -860 -40 -820 -40 {lab=trim2}
N -860 -40 -860 0 {lab=trim2}
N -860 0 -860 40 {lab=trim2}
N -860 40 -820 40 {lab=trim2}
N -920 -120 -920 0 {lab=trim2}
N -920 -120 -270 -120 {lab=trim2}
N -270 -120 -270 -50 {lab=trim2}
N -780 -10 -780 0 {lab=trim2_b}
N -780 0 -780 10 {lab=trim2_b}
N -780 0 -620 0 {lab=trim2_b}
N -780 -90 -780 -70 {lab=vdd}
N -780 -40 -700 -40 {lab=vdd}
N -700 -90 -700 -40 {lab=vdd}
N -840 -90 -780 -90 {lab=vdd}
N -780 -90 -700 -90 {lab=vdd}
N -780 70 -780 90 {lab=vss}
N -780 40 -700 40 {lab=vss}
N -700 40 -700 90 {lab=vss}
N -840 90 -780 90 {lab=vss}
N -780 90 -700 90 {lab=vss}
N -1000 240 -920 240 {lab=trim1}
N -920 240 -860 240 {lab=trim1}
N -860 200 -820 200 {lab=trim1}
N -860 200 -860 240 {lab=trim1}
N -860 240 -860 280 {lab=trim1}
N -860 280 -820 280 {lab=trim1}
N -920 120 -920 240 {lab=trim1}
N -920 120 -270 120 {lab=trim1}
N -270 120 -270 190 {lab=trim1}
N -780 230 -780 240 {lab=trim1_b}
N -780 240 -780 250 {lab=trim1_b}
N -780 240 -620 240 {lab=trim1_b}
N -780 150 -780 170 {lab=vdd}
N -780 200 -700 200 {lab=vdd}
N -700 150 -700 200 {lab=vdd}
N -840 150 -780 150 {lab=vdd}
N -780 150 -700 150 {lab=vdd}
N -780 310 -780 330 {lab=vss}
N -780 280 -700 280 {lab=vss}
N -700 280 -700 330 {lab=vss}
N -840 330 -780 330 {lab=vss}
N -780 330 -700 330 {lab=vss}
N -1000 480 -920 480 {lab=trim0}
N -920 480 -860 480 {lab=trim0}
N -860 440 -820 440 {lab=trim0}
N -860 440 -860 480 {lab=trim0}
N -860 480 -860 520 {lab=trim0}
N -860 520 -820 520 {lab=trim0}
N -920 360 -920 480 {lab=trim0}
N -920 360 -270 360 {lab=trim0}
N -270 360 -270 430 {lab=trim0}
N -780 470 -780 480 {lab=trim0_b}
N -780 480 -780 490 {lab=trim0_b}
N -780 480 -620 480 {lab=trim0_b}
N -780 390 -780 410 {lab=vdd}
N -780 440 -700 440 {lab=vdd}
N -700 390 -700 440 {lab=vdd}
N -840 390 -780 390 {lab=vdd}
N -780 390 -700 390 {lab=vdd}
N -780 550 -780 570 {lab=vss}
N -780 520 -700 520 {lab=vss}
N -700 520 -700 570 {lab=vss}
N -840 570 -780 570 {lab=vss}
N -780 570 -700 570 {lab=vss}
N -100 -480 -60 -480 {lab=xp}
N -60 -660 -60 -480 {lab=xp}
N -140 -530 -140 -510 {lab=trim4}
N -270 -530 -140 -530 {lab=trim4}
N -270 -530 -270 -430 {lab=trim4}
N -270 -430 -140 -430 {lab=trim4}
N -140 -450 -140 -430 {lab=trim4}
N -210 -480 -140 -480 {lab=vss}
N -100 -240 -60 -240 {lab=xp}
N -60 -480 -60 -240 {lab=xp}
N -140 -290 -140 -270 {lab=trim3}
N -270 -290 -140 -290 {lab=trim3}
N -270 -290 -270 -190 {lab=trim3}
N -270 -190 -140 -190 {lab=trim3}
N -140 -210 -140 -190 {lab=trim3}
N -210 -240 -140 -240 {lab=vss}
N -100 0 -60 0 {lab=xp}
N -60 -240 -60 0 {lab=xp}
N -140 -50 -140 -30 {lab=trim2}
N -270 -50 -140 -50 {lab=trim2}
N -270 -50 -270 50 {lab=trim2}
N -270 50 -140 50 {lab=trim2}
N -140 30 -140 50 {lab=trim2}
N -210 0 -140 0 {lab=vss}
N -100 240 -60 240 {lab=xp}
N -60 0 -60 240 {lab=xp}
N -140 190 -140 210 {lab=trim1}
N -270 190 -140 190 {lab=trim1}
N -270 190 -270 290 {lab=trim1}
N -270 290 -140 290 {lab=trim1}
N -140 270 -140 290 {lab=trim1}
N -210 240 -140 240 {lab=vss}
N -100 480 -60 480 {lab=xp}
N -60 240 -60 480 {lab=xp}
N -140 430 -140 450 {lab=trim0}
N -270 430 -140 430 {lab=trim0}
N -270 430 -270 530 {lab=trim0}
N -270 530 -140 530 {lab=trim0}
N -140 510 -140 530 {lab=trim0}
N -210 480 -140 480 {lab=vss}
N -100 -660 -60 -660 {lab=xp}
N 60 -480 100 -480 {lab=xn}
N 60 -660 60 -480 {lab=xn}
N 140 -530 140 -510 {lab=trim4_b}
N 140 -530 270 -530 {lab=trim4_b}
N 270 -530 270 -480 {lab=trim4_b}
N 270 -480 270 -430 {lab=trim4_b}
N 140 -430 270 -430 {lab=trim4_b}
N 140 -450 140 -430 {lab=trim4_b}
N 270 -480 310 -480 {lab=trim4_b}
N 140 -480 210 -480 {lab=vss}
N 60 -240 100 -240 {lab=xn}
N 60 -480 60 -240 {lab=xn}
N 140 -290 140 -270 {lab=trim3_b}
N 140 -290 270 -290 {lab=trim3_b}
N 270 -290 270 -240 {lab=trim3_b}
N 270 -240 270 -190 {lab=trim3_b}
N 140 -190 270 -190 {lab=trim3_b}
N 140 -210 140 -190 {lab=trim3_b}
N 270 -240 310 -240 {lab=trim3_b}
N 140 -240 210 -240 {lab=vss}
N 60 0 100 0 {lab=xn}
N 60 -240 60 0 {lab=xn}
N 140 -50 140 -30 {lab=trim2_b}
N 140 -50 270 -50 {lab=trim2_b}
N 270 -50 270 0 {lab=trim2_b}
N 270 0 270 50 {lab=trim2_b}
N 140 50 270 50 {lab=trim2_b}
N 140 30 140 50 {lab=trim2_b}
N 270 0 310 0 {lab=trim2_b}
N 140 0 210 0 {lab=vss}
N 60 240 100 240 {lab=xn}
N 60 0 60 240 {lab=xn}
N 140 190 140 210 {lab=trim1_b}
N 140 190 270 190 {lab=trim1_b}
N 270 190 270 240 {lab=trim1_b}
N 270 240 270 290 {lab=trim1_b}
N 140 290 270 290 {lab=trim1_b}
N 140 270 140 290 {lab=trim1_b}
N 270 240 310 240 {lab=trim1_b}
N 140 240 210 240 {lab=vss}
N 60 480 100 480 {lab=xn}
N 60 240 60 480 {lab=xn}
N 140 430 140 450 {lab=trim0_b}
N 140 430 270 430 {lab=trim0_b}
N 270 430 270 480 {lab=trim0_b}
N 270 480 270 530 {lab=trim0_b}
N 140 530 270 530 {lab=trim0_b}
N 140 510 140 530 {lab=trim0_b}
N 270 480 310 480 {lab=trim0_b}
N 140 480 210 480 {lab=vss}
N 60 -660 100 -660 {lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -520 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -440 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -480 0 1 {name=l1 lab=trim4_b}
C {lab_pin.sym} -840 -390 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -280 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -240 0 1 {name=l3 lab=trim3_b}
C {lab_pin.sym} -840 -330 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -840 -150 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -40 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 40 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 0 0 1 {name=l6 lab=trim2_b}
C {lab_pin.sym} -840 -90 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -840 90 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 280 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 240 0 1 {name=l9 lab=trim1_b}
C {lab_pin.sym} -840 150 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -840 330 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 440 0 0 {name=MP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 520 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 480 0 1 {name=l12 lab=trim0_b}
C {lab_pin.sym} -840 390 0 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -480 0 1 {name=MCP4 l=0.45u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -210 -480 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -240 0 1 {name=MCP3 l=0.45u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -210 -240 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 0 0 1 {name=MCP2 l=0.45u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -210 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 240 0 1 {name=MCP1 l=0.45u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -210 240 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 480 0 1 {name=MCP0 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -210 480 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -480 0 0 {name=MCN4 l=0.45u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 -480 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 310 -480 0 1 {name=l20 lab=trim4_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -240 0 0 {name=MCN3 l=0.45u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 -240 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 310 -240 0 1 {name=l22 lab=trim3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=MCN2 l=0.45u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 310 0 0 1 {name=l24 lab=trim2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 240 0 0 {name=MCN1 l=0.45u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 240 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 310 240 0 1 {name=l26 lab=trim1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 480 0 0 {name=MCN0 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 480 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 310 480 0 1 {name=l28 lab=trim0_b}
C {iopin.sym} -100 -660 0 1 {name=p1 lab=xp}
C {iopin.sym} 100 -660 0 0 {name=p2 lab=xn}
C {ipin.sym} -1000 -480 0 0 {name=p3 lab=trim4}
C {ipin.sym} -1000 -240 0 0 {name=p4 lab=trim3}
C {ipin.sym} -1000 0 0 0 {name=p5 lab=trim2}
C {ipin.sym} -1000 240 0 0 {name=p6 lab=trim1}
C {ipin.sym} -1000 480 0 0 {name=p7 lab=trim0}
C {iopin.sym} -840 -570 0 1 {name=p8 lab=vdd}
C {iopin.sym} -840 570 0 1 {name=p9 lab=vss}
