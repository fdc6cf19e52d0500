v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 -600 0 0 {name=Mi0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1580 -630 0 1 {name=l1 lab=sample_b}
C {lab_pin.sym} -1620 -600 0 0 {name=l2 lab=sample_in}
C {lab_pin.sym} -1580 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -1580 -600 0 1 {name=l4 lab=vss}
T {minimum; its edge is set by Cs} -1660 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -600 0 0 {name=Mi0p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1260 -630 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -1300 -600 0 0 {name=l6 lab=sample_in}
C {lab_pin.sym} -1260 -570 0 1 {name=l7 lab=sample_b}
C {lab_pin.sym} -1260 -600 0 1 {name=l8 lab=vdd}
T {minimum; its edge is set by Cs} -1340 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -600 0 0 {name=Mtn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -940 -630 0 1 {name=l9 lab=track}
C {lab_pin.sym} -980 -600 0 0 {name=l10 lab=sample_b}
C {lab_pin.sym} -940 -570 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -940 -600 0 1 {name=l12 lab=vss}
T {empties the large Ct within a few ns when sampling ends, so the well falls before the gate} -1020 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -600 0 0 {name=Mtp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -630 0 1 {name=l13 lab=track_feed}
C {lab_pin.sym} -660 -600 0 0 {name=l14 lab=sample_b}
C {lab_pin.sym} -620 -570 0 1 {name=l15 lab=track}
C {lab_pin.sym} -620 -600 0 1 {name=l16 lab=vdd}
T {minimum switch next to the output} -700 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -600 0 0 {name=Mtr l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -630 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -340 -600 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -300 -570 0 1 {name=l19 lab=track_feed}
C {lab_pin.sym} -300 -600 0 1 {name=l20 lab=vdd}
T {thick oxide, gate on the rail: limits the current into Ct (no gate leakage)} -380 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Mtbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l21 lab=track_b}
C {lab_pin.sym} -20 -600 0 0 {name=l22 lab=track}
C {lab_pin.sym} 20 -570 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l24 lab=vss}
T {minimum} -60 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -600 0 0 {name=Mtbp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 300 -600 0 0 {name=l26 lab=track}
C {lab_pin.sym} 340 -570 0 1 {name=l27 lab=track_b}
C {lab_pin.sym} 340 -600 0 1 {name=l28 lab=vdd}
T {minimum; Ctb slows the rise so the well falls gently} 260 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -600 0 0 {name=Man l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -630 0 1 {name=l29 lab=active}
C {lab_pin.sym} 620 -600 0 0 {name=l30 lab=sample_b}
C {lab_pin.sym} 660 -570 0 1 {name=l31 lab=active_feed}
C {lab_pin.sym} 660 -600 0 1 {name=l32 lab=vss}
T {minimum switch next to the output} 580 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -300 0 0 {name=Mar l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1580 -330 0 1 {name=l33 lab=active_feed}
C {lab_pin.sym} -1620 -300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -1580 -270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -1580 -300 0 1 {name=l36 lab=vss}
T {thick oxide, gate on the rail: limits the current out of Ca} -1660 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -300 0 0 {name=Map l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1260 -330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -1300 -300 0 0 {name=l38 lab=sample_b}
C {lab_pin.sym} -1260 -270 0 1 {name=l39 lab=active}
C {lab_pin.sym} -1260 -300 0 1 {name=l40 lab=vdd}
T {charges the larger Ca within a few ns when sampling starts} -1340 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -300 0 0 {name=Mabn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -940 -330 0 1 {name=l41 lab=active_b}
C {lab_pin.sym} -980 -300 0 0 {name=l42 lab=active}
C {lab_pin.sym} -940 -270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -940 -300 0 1 {name=l44 lab=vss}
T {minimum} -1020 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -300 0 0 {name=Mabp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -660 -300 0 0 {name=l46 lab=active}
C {lab_pin.sym} -620 -270 0 1 {name=l47 lab=active_b}
C {lab_pin.sym} -620 -300 0 1 {name=l48 lab=vdd}
T {minimum} -700 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 0 {name=Mhold l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -340 -300 0 0 {name=l50 lab=active_b}
C {lab_pin.sym} -300 -270 0 1 {name=l51 lab=cascode}
C {lab_pin.sym} -300 -300 0 1 {name=l52 lab=vdd}
T {narrow and a little long: lifts the cascode node gently as sampling starts} -380 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mpull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l53 lab=cascode}
C {lab_pin.sym} -20 -300 0 0 {name=l54 lab=active_b}
C {lab_pin.sym} 20 -270 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l56 lab=vss}
T {holds the cascode node, and through Mcas the gate, on VSS in hold} -60 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -300 0 0 {name=Mcas l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l57 lab=gate}
C {lab_pin.sym} 300 -300 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 340 -270 0 1 {name=l59 lab=cascode}
C {lab_pin.sym} 340 -300 0 1 {name=l60 lab=well}
T {thick oxide, wide: holds the gate on VSS when the top plate steps} 260 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -300 0 0 {name=Mtop l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l61 lab=boost}
C {lab_pin.sym} 620 -300 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 660 -270 0 1 {name=l63 lab=gate}
C {lab_pin.sym} 660 -300 0 1 {name=l64 lab=boost}
T {wide enough that the gate follows the boost node while the well falls} 580 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 0 0 0 {name=Mchg l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1580 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -1620 0 0 0 {name=l66 lab=gate}
C {lab_pin.sym} -1580 30 0 1 {name=l67 lab=boost}
C {lab_pin.sym} -1580 0 0 1 {name=l68 lab=boost}
T {weak thick-oxide charger, gate on the boosted gate: no pump and no gate leakage} -1660 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1280 0 0 0 {name=Mfol l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1260 -30 0 1 {name=l69 lab=pgate}
C {lab_pin.sym} -1300 0 0 0 {name=l70 lab=gate}
C {lab_pin.sym} -1260 30 0 1 {name=l71 lab=well}
C {lab_pin.sym} -1260 0 0 1 {name=l72 lab=well}
T {keeps pgate on the well while sampling} -1340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 0 0 0 {name=Mkick l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -940 -30 0 1 {name=l73 lab=pgate}
C {lab_pin.sym} -980 0 0 0 {name=l74 lab=cascode}
C {lab_pin.sym} -940 30 0 1 {name=l75 lab=well}
C {lab_pin.sym} -940 0 0 1 {name=l76 lab=well}
T {minimum; starts the boost} -1020 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 0 0 0 {name=Moff l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -660 0 0 0 {name=l78 lab=cascode}
C {lab_pin.sym} -620 30 0 1 {name=l79 lab=pgate}
C {lab_pin.sym} -620 0 0 1 {name=l80 lab=vdd}
T {minimum; turns Mtop off in hold} -700 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 0 0 0 {name=Mbot l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -30 0 1 {name=l81 lab=well}
C {lab_pin.sym} -340 0 0 0 {name=l82 lab=track_b}
C {lab_pin.sym} -300 30 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -300 0 0 1 {name=l84 lab=vss}
T {holds the well on VSS when the input side jumps as sampling starts} -380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Msw l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l85 lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l86 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l87 lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l88 lab=well}
T {thick oxide against hold leakage; about 12 kOhm at ss, -40 C with the well on the input} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=Min l=6u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l89 lab=vin}
C {lab_pin.sym} 300 0 0 0 {name=l90 lab=gate}
C {lab_pin.sym} 340 30 0 1 {name=l91 lab=well}
C {lab_pin.sym} 340 0 0 1 {name=l92 lab=well}
T {weak: the well and Cb rise no faster than the top plate can follow} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -1600 400 0 0 {name=Rin w=0.5e-6 l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1600 370 0 0 {name=l93 lab=sample}
C {lab_pin.sym} -1600 430 0 0 {name=l94 lab=sample_in}
T {about 50 kOhm edge filter with Cin} -1660 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1380 400 0 0 {name=Cin model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} -1380 370 0 0 {name=l95 lab=sample_in}
C {lab_pin.sym} -1380 430 0 0 {name=l96 lab=vss}
T {edge filter} -1440 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1160 400 0 0 {name=Cs model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -1160 370 0 0 {name=l97 lab=sample_b}
C {lab_pin.sym} -1160 430 0 0 {name=l98 lab=vss}
T {slows sample_b to about 1 ns} -1220 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -940 400 0 0 {name=Ct model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -940 370 0 0 {name=l99 lab=track}
C {lab_pin.sym} -940 430 0 0 {name=l100 lab=vss}
T {four times Ctf: sharing Ctf leaves track near 0.25 V and Mtr sets the delay, so Mbot holds the well until the gate is boosted} -1000 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -720 400 0 0 {name=Ctb model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -720 370 0 0 {name=l101 lab=track_b}
C {lab_pin.sym} -720 430 0 0 {name=l102 lab=vss}
T {soft turn-on of Mbot} -780 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -500 400 0 0 {name=Ctf model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -500 370 0 0 {name=l103 lab=track_feed}
C {lab_pin.sym} -500 430 0 0 {name=l104 lab=vss}
T {holds the feed node against the switch's gate kick} -560 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -280 400 0 0 {name=Caf model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l105 lab=active_feed}
C {lab_pin.sym} -280 430 0 0 {name=l106 lab=vss}
T {holds the feed node against the switch's gate kick} -340 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -60 400 0 0 {name=Ca model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -60 370 0 0 {name=l107 lab=active}
C {lab_pin.sym} -60 430 0 0 {name=l108 lab=vss}
T {twice Caf: sharing Caf leaves active near 0.8 V and Mar sets the delay, so the gate falls a few ns after the well; a longer wait lets Min load the input} -120 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 160 400 0 0 {name=Cab model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l109 lab=active_b}
C {lab_pin.sym} 160 430 0 0 {name=l110 lab=vss}
T {edge control} 100 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 380 400 0 0 {name=Ck model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l111 lab=cascode}
C {lab_pin.sym} 380 430 0 0 {name=l112 lab=vss}
T {edge control of the cascode node} 320 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1600 650 0 0 {name=Cpw model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -1600 620 0 0 {name=l113 lab=pgate}
C {lab_pin.sym} -1600 680 0 0 {name=l114 lab=well}
T {ties pgate to the well against kicks} -1660 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1380 650 0 0 {name=Cb model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -1380 620 0 0 {name=l115 lab=boost}
C {lab_pin.sym} -1380 680 0 0 {name=l116 lab=well}
T {boost capacitor, eleven to thirteen times the gate-node load} -1440 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1160 650 0 0 {name=Cramp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -1160 620 0 0 {name=l117 lab=well}
C {lab_pin.sym} -1160 680 0 0 {name=l118 lab=vss}
T {sets the well ramp with Min and holds the well steady} -1220 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -940 650 0 0 {name=Cwg model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -940 620 0 0 {name=l119 lab=gate}
C {lab_pin.sym} -940 680 0 0 {name=l120 lab=vss}
T {estimated gate route} -1000 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -720 650 0 0 {name=Cwb model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -720 620 0 0 {name=l121 lab=boost}
C {lab_pin.sym} -720 680 0 0 {name=l122 lab=vss}
T {estimated boost route and n-well} -780 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -500 650 0 0 {name=Cww model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -500 620 0 0 {name=l123 lab=well}
C {lab_pin.sym} -500 680 0 0 {name=l124 lab=vss}
T {estimated well route} -560 700 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 600 400 0 0 {name=Diso model=isolbox l=14u w=8u spiceprefix=X}
C {lab_pin.sym} 600 340 0 0 {name=l125 lab=well}
C {lab_pin.sym} 600 400 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 600 460 0 0 {name=l127 lab=vss}
T {isolated p-well of Msw, Min, Mfol, Mkick and Mcas: NWell ring on VDD over nBuLay} 540 480 0 0 0.15 0.15 {}
C {ipin.sym} -2000 -800 0 0 {name=p1 lab=vin}
C {opin.sym} -2000 -760 0 0 {name=p2 lab=vout}
C {ipin.sym} -2000 -720 0 0 {name=p3 lab=sample}
C {iopin.sym} -2000 -680 0 0 {name=p4 lab=vdd}
C {iopin.sym} -2000 -640 0 0 {name=p5 lab=vss}
