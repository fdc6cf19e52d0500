v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM LATCH} -840 -330 0 0 0.3 0.3 {}
T {M0: long and narrow, so it caps the tail current at tt and
ff_hot and the input pair stays in weak inversion: 0.35 uA
a side at tt and 0.72 uA at ff_hot. At ss_cold the pair
itself sets 14 nA a side (comparator_noise bench)} -120 370 0 0 0.2 0.2 {}
T {M1, M2: thick oxide, so the DAC top plates carry no gate tunnelling current.
20 um2 each for 2.7 mV of untrimmed offset sigma (20 samples, tt, 27 C).
L is 0.5 um, not the 0.45 um minimum, because the kit's 3 nm length mismatch
moves the threshold of a minimum-length pair by 0.5 mV a nm (2.2 mV sigma),
and by 0.27 mV a nm at 0.5 um. W/L of 80 keeps them in weak inversion
(gm/Id 35 at tt) and passes 14 nA a side at ss_cold, so a decision there
takes about 2.3 us of the 4.17 us strobe half} -700 370 0 0 0.2 0.2 {}
T {M3 to M6: 0.5 um2, because the
integration gain divides their offset} -105 20 0 0 0.2 0.2 {}
T {M7 to M10: small reset devices, because
half a clock leaves ample time to precharge} -780 -190 0 0 0.2 0.2 {}
T {C1, C2: wire from the input pair to the trim bank.
C3, C4: latch wiring} -660 200 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 680 -330 0 0 0.3 0.3 {}
T {M11 to M14: one equal inverter on each latch output. The
strong NMOS puts the threshold near VDD/3 (0.44 V at tt), so the
common-mode dip of both outputs early in a decision never trips them.
The losing output falls at the pair current, and a 0.13 um PMOS
conducted through the whole fall: 134 fC a decision at tt against
28 fC at 2 um, 41 against 26 nW for the comparator} 680 170 0 0 0.2 0.2 {}
T {NOR SR LATCH} 1180 -330 0 0 0.3 0.3 {}
T {Both inverters sit low during reset, so the latch holds the last decision through the reset half} 1180 -300 0 0 0.2 0.2 {}
T {M15 to M22: two NOR gates, series PMOS twice as wide
as the NMOS for balanced edges} 1180 170 0 0 0.2 0.2 {}
T {C5: route of decision
to the logic} 1880 80 0 0 0.2 0.2 {}
N -180 150 -180 180 {lab=tail}
N -180 180 -90 180 {lab=tail}
N -90 180 0 180 {lab=tail}
N 0 180 90 180 {lab=tail}
N 90 180 180 180 {lab=tail}
N 180 180 180 150 {lab=tail}
N 0 180 0 230 {lab=tail}
N 0 290 0 340 {lab=vss}
N -180 90 -180 60 {lab=xp}
N -180 60 -180 30 {lab=xp}
N 180 90 180 60 {lab=xn}
N 180 60 180 30 {lab=xn}
N -700 60 -560 60 {lab=xp}
N -560 60 -480 60 {lab=xp}
N -480 60 -400 60 {lab=xp}
N -400 60 -320 60 {lab=xp}
N -320 60 -180 60 {lab=xp}
N -480 30 -480 60 {lab=xp}
N 180 60 320 60 {lab=xn}
N 320 60 400 60 {lab=xn}
N 400 60 480 60 {lab=xn}
N 480 30 480 60 {lab=xn}
N -320 120 -320 340 {lab=vss}
N 320 120 320 340 {lab=vss}
N -180 -90 -180 -60 {lab=outn}
N -180 -60 -180 -50 {lab=outn}
N -180 -50 -180 -30 {lab=outn}
N 180 -90 180 -70 {lab=outp}
N 180 -70 180 -60 {lab=outp}
N 180 -60 180 -30 {lab=outp}
N -140 -120 -140 -70 {lab=outp}
N -140 -70 -140 0 {lab=outp}
N 140 -120 140 -50 {lab=outn}
N 140 -50 140 0 {lab=outn}
N -140 -70 180 -70 {lab=outp}
N 140 -50 -180 -50 {lab=outn}
N -320 -90 -320 -60 {lab=outn}
N -320 -60 -250 -60 {lab=outn}
N -250 -60 -180 -60 {lab=outn}
N 320 -90 320 -60 {lab=outp}
N 320 -60 250 -60 {lab=outp}
N 250 -60 180 -60 {lab=outp}
N -800 -20 -800 -220 {lab=vdd}
N -800 220 -800 340 {lab=vss}
N -480 -30 -480 -220 {lab=vdd}
N -320 -150 -320 -220 {lab=vdd}
N -180 -150 -180 -220 {lab=vdd}
N 180 -150 180 -220 {lab=vdd}
N 320 -150 320 -220 {lab=vdd}
N 480 -30 480 -220 {lab=vdd}
N 680 -120 680 -40 {lab=outn}
N 680 -40 680 40 {lab=outn}
N 640 -40 680 -40 {lab=outn}
N 720 -90 720 -40 {lab=set}
N 720 -40 720 10 {lab=set}
N 720 -40 780 -40 {lab=set}
N 720 -150 720 -220 {lab=vdd}
N 720 70 720 140 {lab=vss}
N 940 -120 940 -40 {lab=outp}
N 940 -40 940 40 {lab=outp}
N 900 -40 940 -40 {lab=outp}
N 980 -90 980 -40 {lab=clear}
N 980 -40 980 10 {lab=clear}
N 980 -40 1040 -40 {lab=clear}
N 980 -150 980 -220 {lab=vdd}
N 980 70 980 140 {lab=vss}
N 1220 -180 1220 -220 {lab=vdd}
N 1220 -120 1220 -105 {lab=stack_b}
N 1220 -105 1220 -90 {lab=stack_b}
N 1220 -30 1220 0 {lab=decision_b}
N 1220 0 1220 30 {lab=decision_b}
N 1220 0 1310 0 {lab=decision_b}
N 1310 0 1400 0 {lab=decision_b}
N 1400 0 1400 30 {lab=decision_b}
N 1180 -60 1180 0 {lab=set}
N 1180 0 1180 60 {lab=set}
N 1140 0 1180 0 {lab=set}
N 1220 90 1220 140 {lab=vss}
N 1400 90 1400 140 {lab=vss}
N 1580 -180 1580 -220 {lab=vdd}
N 1580 -120 1580 -105 {lab=stack}
N 1580 -105 1580 -90 {lab=stack}
N 1580 -30 1580 0 {lab=decision}
N 1580 0 1580 30 {lab=decision}
N 1580 0 1680 0 {lab=decision}
N 1680 0 1780 0 {lab=decision}
N 1780 0 1780 30 {lab=decision}
N 1540 -60 1540 0 {lab=clear}
N 1540 0 1540 60 {lab=clear}
N 1500 0 1540 0 {lab=clear}
N 1580 90 1580 140 {lab=vss}
N 1780 90 1780 140 {lab=vss}
N 1780 0 1860 0 {lab=decision}
N 1860 0 1920 0 {lab=decision}
N 1860 60 1860 140 {lab=vss}
N -840 -220 -800 -220 {lab=vdd}
N -800 -220 -480 -220 {lab=vdd}
N -480 -220 -320 -220 {lab=vdd}
N -320 -220 -180 -220 {lab=vdd}
N -180 -220 180 -220 {lab=vdd}
N 180 -220 320 -220 {lab=vdd}
N 320 -220 480 -220 {lab=vdd}
N 480 -220 720 -220 {lab=vdd}
N 720 -220 980 -220 {lab=vdd}
N 980 -220 1220 -220 {lab=vdd}
N 1220 -220 1580 -220 {lab=vdd}
N -840 340 -800 340 {lab=vss}
N -800 340 -320 340 {lab=vss}
N -320 340 0 340 {lab=vss}
N 0 340 320 340 {lab=vss}
N 680 140 720 140 {lab=vss}
N 720 140 980 140 {lab=vss}
N 980 140 1220 140 {lab=vss}
N 1220 140 1400 140 {lab=vss}
N 1400 140 1580 140 {lab=vss}
N 1580 140 1780 140 {lab=vss}
N 1780 140 1860 140 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 260 0 0 {name=M0 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 120 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 1 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 1 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -120 0 1 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 1 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -120 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -120 0 1 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -320 90 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 90 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -320 -30 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 -30 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {cells/offset_trim.sym} -800 100 0 0 {name=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=M11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -120 0 0 {name=M13 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 40 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -150 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -60 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 60 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1860 30 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} -90 180 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 0 260 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l4 lab=vss}
C {lab_wire.sym} -400 60 0 0 {name=l5 lab=xp}
C {lab_wire.sym} 400 60 0 0 {name=l6 lab=xn}
C {lab_pin.sym} -180 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -180 -120 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l10 lab=vdd}
C {lab_wire.sym} -250 -60 0 0 {name=l11 lab=outn}
C {lab_wire.sym} 250 -60 0 0 {name=l12 lab=outp}
C {lab_pin.sym} -320 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -520 0 0 0 {name=l15 lab=strobe}
C {lab_pin.sym} -360 -120 0 0 {name=l16 lab=strobe}
C {lab_pin.sym} 520 0 0 1 {name=l17 lab=strobe}
C {lab_pin.sym} 360 -120 0 1 {name=l18 lab=strobe}
C {lab_pin.sym} -480 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -320 -120 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -700 140 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 640 -40 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 780 -40 0 1 {name=l25 lab=set}
C {lab_pin.sym} 720 -120 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 720 40 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 900 -40 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 1040 -40 0 1 {name=l29 lab=clear}
C {lab_pin.sym} 980 -120 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 980 40 0 1 {name=l31 lab=vss}
C {lab_wire.sym} 1220 -105 0 0 {name=l32 lab=stack_b}
C {lab_pin.sym} 1140 0 0 0 {name=l33 lab=set}
C {lab_pin.sym} 1180 -150 0 0 {name=l34 lab=decision}
C {lab_pin.sym} 1360 60 0 0 {name=l35 lab=decision}
C {lab_pin.sym} 1220 -150 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1220 -60 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 60 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1400 60 0 1 {name=l39 lab=vss}
C {lab_wire.sym} 1580 -105 0 0 {name=l40 lab=stack}
C {lab_pin.sym} 1500 0 0 0 {name=l41 lab=clear}
C {lab_pin.sym} 1540 -150 0 0 {name=l42 lab=decision_b}
C {lab_pin.sym} 1740 60 0 0 {name=l43 lab=decision_b}
C {lab_pin.sym} 1580 -150 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1580 -60 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 60 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1780 60 0 1 {name=l47 lab=vss}
C {lab_wire.sym} 1310 0 0 0 {name=l48 lab=decision_b}
C {lab_pin.sym} 680 140 0 0 {name=l49 lab=vss}
C {ipin.sym} -220 120 0 0 {name=p1 lab=inp}
C {ipin.sym} 220 120 0 1 {name=p2 lab=inn}
C {ipin.sym} -40 260 0 0 {name=p3 lab=strobe}
C {ipin.sym} -900 20 0 0 {name=p4 lab=trim4}
C {ipin.sym} -900 60 0 0 {name=p5 lab=trim3}
C {ipin.sym} -900 100 0 0 {name=p6 lab=trim2}
C {ipin.sym} -900 140 0 0 {name=p7 lab=trim1}
C {ipin.sym} -900 180 0 0 {name=p8 lab=trim0}
C {opin.sym} 1920 0 0 0 {name=p9 lab=decision}
C {iopin.sym} -840 -220 0 1 {name=p10 lab=vdd}
C {iopin.sym} -840 340 0 1 {name=p11 lab=vss}
