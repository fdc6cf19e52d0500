v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM LATCH} -400 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M0 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} 20 370 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {M0: long and narrow, so it caps the tail current at tt and ff_hot and the input pair
stays in weak inversion: 0.35 uA a side at tt and 0.72 uA at ff_hot. At ss_cold the
pair itself sets 14 nA a side (comparator_noise bench)} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 250 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 250 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -180 220 0 1 {name=l6 lab=xp}
C {lab_pin.sym} -180 280 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 250 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 220 220 0 1 {name=l10 lab=xn}
C {lab_pin.sym} 220 280 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 250 0 1 {name=l12 lab=vss}
T {M1, M2: thick oxide, so the DAC top plates carry no gate tunnelling current.
20 um2 each for 2.7 mV of untrimmed offset sigma (20 samples, tt, 27 C).
L is 0.5 um, not the 0.45 um minimum, because the kit's 3 nm length mismatch
moves the threshold of a minimum-length pair by 0.5 mV a nm (2.2 mV sigma),
and by 0.27 mV a nm at 0.5 um. W/L of 80 keeps them in weak inversion
(gm/Id 35 at tt) and passes 14 nA a side at ss_cold, so a decision there
takes about 2.3 us of the 4.17 us strobe half} -260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l13 lab=outp}
C {lab_pin.sym} -180 70 0 1 {name=l14 lab=outn}
C {lab_pin.sym} -180 130 0 1 {name=l15 lab=xp}
C {lab_pin.sym} -180 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 220 70 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 220 130 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 220 100 0 1 {name=l20 lab=vss}
T {M3 to M6: 0.5 um2, because the
integration gain divides their offset} 0 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -50 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -50 0 0 {name=l21 lab=outp}
C {lab_pin.sym} -180 -80 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -180 -20 0 1 {name=l23 lab=outn}
C {lab_pin.sym} -180 -50 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -50 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 220 -80 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 -20 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 220 -50 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 100 0 0 {name=l29 lab=strobe}
C {lab_pin.sym} -380 70 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -380 130 0 1 {name=l31 lab=xp}
C {lab_pin.sym} -380 100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l33 lab=strobe}
C {lab_pin.sym} 420 70 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=l35 lab=xn}
C {lab_pin.sym} 420 100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -50 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -50 0 0 {name=l37 lab=strobe}
C {lab_pin.sym} -380 -80 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -380 -20 0 1 {name=l39 lab=outn}
C {lab_pin.sym} -380 -50 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 0 {name=l41 lab=strobe}
C {lab_pin.sym} 420 -80 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 420 -20 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 420 -50 0 1 {name=l44 lab=vdd}
T {M7 to M10: small reset devices, because
half a clock leaves ample time to precharge} -460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 250 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 220 0 1 {name=l45 lab=xp}
C {lab_pin.sym} -600 280 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 600 280 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 -50 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -600 -80 0 1 {name=l49 lab=outn}
C {lab_pin.sym} -600 -20 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -50 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 600 -20 0 1 {name=l52 lab=vss}
T {C1, C2: wire from the input pair to the trim bank. C3, C4: latch wiring} -640 330 0 0 0.2 0.2 {}
C {cells/offset_trim.sym} 0 700 0 0 {name=x1}
C {lab_pin.sym} 100 660 0 1 {name=l53 lab=xp}
C {lab_pin.sym} 100 740 0 1 {name=l54 lab=xn}
C {lab_pin.sym} -100 620 0 0 {name=l55 lab=trim4}
C {lab_pin.sym} -100 660 0 0 {name=l56 lab=trim3}
C {lab_pin.sym} -100 700 0 0 {name=l57 lab=trim2}
C {lab_pin.sym} -100 740 0 0 {name=l58 lab=trim1}
C {lab_pin.sym} -100 780 0 0 {name=l59 lab=trim0}
C {lab_pin.sym} 0 580 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 0 820 0 1 {name=l61 lab=vss}
T {OUTPUT INVERTERS} 760 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -50 0 0 {name=M11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -50 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 820 -80 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 820 -20 0 1 {name=l64 lab=set}
C {lab_pin.sym} 820 -50 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 820 70 0 1 {name=l67 lab=set}
C {lab_pin.sym} 820 130 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=M13 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -50 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 1020 -80 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1020 -20 0 1 {name=l72 lab=clear}
C {lab_pin.sym} 1020 -50 0 1 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 1020 70 0 1 {name=l75 lab=clear}
C {lab_pin.sym} 1020 130 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l77 lab=vss}
T {M11 to M14: one equal inverter on each latch output. The
strong NMOS puts the threshold near VDD/3 (0.44 V at tt), so the
common-mode dip of both outputs early in a decision never trips them.
The losing output falls at the pair current, and a 0.13 um PMOS
conducted through the whole fall: 134 fC a decision at tt against
28 fC at 2 um, 41 against 26 nW for the comparator} 740 150 0 0 0.2 0.2 {}
T {NOR SR LATCH} 1260 -220 0 0 0.3 0.3 {}
T {Both inverters sit low during reset, so the latch holds the last decision through the reset half} 1260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l78 lab=decision_b}
C {lab_pin.sym} 1320 -130 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1320 -70 0 1 {name=l80 lab=stack}
C {lab_pin.sym} 1320 -100 0 1 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 50 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 50 0 0 {name=l82 lab=clear}
C {lab_pin.sym} 1320 20 0 1 {name=l83 lab=stack}
C {lab_pin.sym} 1320 80 0 1 {name=l84 lab=decision}
C {lab_pin.sym} 1320 50 0 1 {name=l85 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l86 lab=clear}
C {lab_pin.sym} 1320 170 0 1 {name=l87 lab=decision}
C {lab_pin.sym} 1320 230 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l90 lab=decision_b}
C {lab_pin.sym} 1520 170 0 1 {name=l91 lab=decision}
C {lab_pin.sym} 1520 230 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l94 lab=decision}
C {lab_pin.sym} 1820 -130 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 -70 0 1 {name=l96 lab=stack_b}
C {lab_pin.sym} 1820 -100 0 1 {name=l97 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 50 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 50 0 0 {name=l98 lab=set}
C {lab_pin.sym} 1820 20 0 1 {name=l99 lab=stack_b}
C {lab_pin.sym} 1820 80 0 1 {name=l100 lab=decision_b}
C {lab_pin.sym} 1820 50 0 1 {name=l101 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l102 lab=set}
C {lab_pin.sym} 1820 170 0 1 {name=l103 lab=decision_b}
C {lab_pin.sym} 1820 230 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l106 lab=decision}
C {lab_pin.sym} 2020 170 0 1 {name=l107 lab=decision_b}
C {lab_pin.sym} 2020 230 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l109 lab=vss}
T {M15 to M22: two NOR gates, series PMOS twice as wide as the NMOS for balanced edges} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 170 0 1 {name=l110 lab=decision}
C {lab_pin.sym} 2200 230 0 1 {name=l111 lab=vss}
T {C5: route of decision to the logic} 2140 280 0 0 0.2 0.2 {}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=strobe}
C {ipin.sym} -800 -80 0 0 {name=p4 lab=trim4}
C {ipin.sym} -800 -40 0 0 {name=p5 lab=trim3}
C {ipin.sym} -800 0 0 0 {name=p6 lab=trim2}
C {ipin.sym} -800 40 0 0 {name=p7 lab=trim1}
C {ipin.sym} -800 80 0 0 {name=p8 lab=trim0}
C {opin.sym} -700 -200 0 0 {name=p9 lab=decision}
C {iopin.sym} -800 120 0 0 {name=p10 lab=vdd}
C {iopin.sym} -800 160 0 0 {name=p11 lab=vss}
