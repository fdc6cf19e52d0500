v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2440 60 0 0 {name=Mi0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum; its edge is set by
Cs} -2412 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2440 -60 0 0 {name=Mi0p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum; its edge is set by
Cs} -2412 -142 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2120 60 0 0 {name=Mtn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {empties the large Ct within
a few ns when sampling ends,
so the well falls before the
gate} -2092 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2120 -60 0 0 {name=Mtp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum switch
next to the output} -2265 -118 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2120 -180 0 0 {name=Mtr l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {thick oxide, gate on the
rail: limits the current
into Ct (no gate leakage)} -2092 -272 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1740 60 0 0 {name=Mtbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -1712 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1740 -60 0 0 {name=Mtbp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum; Ctb slows the rise
so the well falls gently} -1712 -142 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 60 0 0 {name=Man l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum switch
next to the output} -1350 84 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1220 210 0 0 {name=Mar l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide, gate on the
rail: limits the current out
of Ca} -1192 266 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -60 0 0 {name=Map l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charges the larger Ca within
a few ns when sampling
starts} -1192 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 60 0 0 {name=Mabn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -832 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -60 0 0 {name=Mabp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -832 -132 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -60 0 0 {name=Mhold l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow and a little long:
lifts the cascode node
gently as sampling starts} -512 -152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 60 0 0 {name=Mpull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the cascode node, and
through Mcas the gate, on
VSS in hold} -512 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 150 0 0 {name=Mcas l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide, wide: holds
the gate on VSS when the
top plate steps} 782 196 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=Mtop l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide enough that the
gate follows the boost
node while the well
falls} 690 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -290 0 0 {name=Mchg l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak thick-oxide charger,
gate on the boosted gate: no
pump and no gate leakage} -128 -382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 1 {name=Mfol l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeps pgate on the well
while sampling} 548 72 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=Mkick l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum; starts the
boost} 128 116 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=Moff l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum; turns Mtop off
in hold} 128 -142 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 360 0 0 {name=Mbot l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the well on VSS when
the input side jumps as
sampling starts} -132 416 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=Msw l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide against hold
leakage; about 12 kOhm at ss,
-40 C with the well on the
input} 1110 316 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 240 0 0 {name=Min l=6u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak: the well and Cb rise
no faster than the top plate
can follow} 930 316 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -2700 0 3 0 {name=Rin w=0.5e-6 l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {about 50 kOhm edge
filter with Cin} -2760 24 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -2580 30 0 0 {name=Cin model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {edge filter} -2568 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -2270 30 0 0 {name=Cs model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {slows sample_b to about
1 ns} -2258 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1900 30 0 0 {name=Ct model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {four times Ctf: sharing
Ctf leaves track near
0.25 V and Mtr sets the
delay, so Mbot holds the
well until the gate is
boosted} -1888 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1570 30 0 0 {name=Ctb model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {soft turn-on of Mbot} -1558 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1960 -90 0 0 {name=Ctf model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {holds the feed node
against the switch's
gate kick} -1948 -56 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1080 180 0 0 {name=Caf model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {holds the feed node
against the switch's
gate kick} -1068 214 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1020 30 0 0 {name=Ca model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {twice Caf: sharing Caf
leaves active near 0.8 V
and Mar sets the delay,
so the gate falls a few
ns after the well; a
longer wait lets Min
load the input} -1008 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -690 30 0 0 {name=Cab model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {edge control} -678 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -370 30 0 0 {name=Ck model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {edge control of the
cascode node} -358 64 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=Cpw model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {ties pgate to the well
against kicks} 312 104 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -140 10 0 0 {name=Cb model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {boost capacitor, eleven
to thirteen times the
gate-node load} -128 46 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 330 0 0 {name=Cramp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {sets the well ramp
with Min and holds the
well steady} 12 364 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 860 90 0 0 {name=Cwg model=cparasitic C=3f spiceprefix=X}
T {estimated gate route} 872 124 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -60 -190 0 0 {name=Cwb model=cparasitic C=6f spiceprefix=X}
T {estimated boost
route and n-well} -48 -156 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 150 330 0 0 {name=Cww model=cparasitic C=5f spiceprefix=X}
T {estimated well route} 162 364 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 280 360 0 0 {name=Diso model=isolbox l=14u w=8u spiceprefix=X}
T {isolated p-well of Msw, Min,
Mfol, Mkick and Mcas: NWell
ring on VDD over nBuLay} 292 428 0 0 0.15 0.15 {}
N -2800 0 -2730 0 {lab=sample}
N -2670 0 -2580 0 {lab=sample_in}
N -2580 0 -2480 0 {lab=sample_in}
N -2580 60 -2580 80 {lab=vss}
N -2460 -60 -2480 -60 {lab=sample_in}
N -2480 -60 -2480 0 {lab=sample_in}
N -2480 0 -2480 60 {lab=sample_in}
N -2480 60 -2460 60 {lab=sample_in}
N -2420 -30 -2420 0 {lab=sample_b}
N -2420 0 -2420 30 {lab=sample_b}
N -2420 -90 -2420 -110 {lab=vdd}
N -2420 -60 -2390 -60 {lab=vdd}
N -2390 -60 -2390 -110 {lab=vdd}
N -2390 -110 -2420 -110 {lab=vdd}
N -2420 90 -2420 110 {lab=vss}
N -2420 60 -2390 60 {lab=vss}
N -2390 60 -2390 110 {lab=vss}
N -2390 110 -2420 110 {lab=vss}
N -2420 0 -2270 0 {lab=sample_b}
N -2270 0 -2160 0 {lab=sample_b}
N -2270 60 -2270 80 {lab=vss}
N -2140 -60 -2160 -60 {lab=sample_b}
N -2160 -60 -2160 0 {lab=sample_b}
N -2160 0 -2160 60 {lab=sample_b}
N -2160 60 -2140 60 {lab=sample_b}
N -2100 -30 -2100 0 {lab=track}
N -2100 0 -2100 30 {lab=track}
N -2100 -210 -2100 -230 {lab=vdd}
N -2100 -180 -2070 -180 {lab=vdd}
N -2070 -180 -2070 -230 {lab=vdd}
N -2070 -230 -2100 -230 {lab=vdd}
N -2140 -180 -2160 -180 {lab=vss}
N -2100 -60 -2030 -60 {lab=vdd}
N -2100 -150 -2100 -120 {lab=track_feed}
N -2100 -120 -2100 -90 {lab=track_feed}
N -2100 -120 -1960 -120 {lab=track_feed}
N -1960 -60 -1960 -40 {lab=vss}
N -2100 90 -2100 110 {lab=vss}
N -2100 60 -2070 60 {lab=vss}
N -2070 60 -2070 110 {lab=vss}
N -2070 110 -2100 110 {lab=vss}
N -2100 0 -1900 0 {lab=track}
N -1900 0 -1780 0 {lab=track}
N -1900 60 -1900 80 {lab=vss}
N -1760 -60 -1780 -60 {lab=track}
N -1780 -60 -1780 0 {lab=track}
N -1780 0 -1780 60 {lab=track}
N -1780 60 -1760 60 {lab=track}
N -1720 -30 -1720 0 {lab=track_b}
N -1720 0 -1720 30 {lab=track_b}
N -1720 -90 -1720 -110 {lab=vdd}
N -1720 -60 -1690 -60 {lab=vdd}
N -1690 -60 -1690 -110 {lab=vdd}
N -1690 -110 -1720 -110 {lab=vdd}
N -1720 90 -1720 110 {lab=vss}
N -1720 60 -1690 60 {lab=vss}
N -1690 60 -1690 110 {lab=vss}
N -1690 110 -1720 110 {lab=vss}
N -1720 0 -1570 0 {lab=track_b}
N -1570 0 -1500 0 {lab=track_b}
N -1570 60 -1570 80 {lab=vss}
N -1240 -60 -1260 -60 {lab=sample_b}
N -1260 -60 -1260 0 {lab=sample_b}
N -1260 0 -1260 60 {lab=sample_b}
N -1260 60 -1240 60 {lab=sample_b}
N -1200 -30 -1200 0 {lab=active}
N -1200 0 -1200 30 {lab=active}
N -1300 0 -1260 0 {lab=sample_b}
N -1200 -90 -1200 -110 {lab=vdd}
N -1200 -60 -1170 -60 {lab=vdd}
N -1170 -60 -1170 -110 {lab=vdd}
N -1170 -110 -1200 -110 {lab=vdd}
N -1200 60 -1130 60 {lab=vss}
N -1240 210 -1260 210 {lab=vdd}
N -1200 240 -1200 260 {lab=vss}
N -1200 210 -1170 210 {lab=vss}
N -1170 210 -1170 260 {lab=vss}
N -1170 260 -1200 260 {lab=vss}
N -1200 90 -1200 150 {lab=active_feed}
N -1200 150 -1200 180 {lab=active_feed}
N -1200 150 -1080 150 {lab=active_feed}
N -1080 210 -1080 230 {lab=vss}
N -1200 0 -1020 0 {lab=active}
N -1020 0 -900 0 {lab=active}
N -1020 60 -1020 80 {lab=vss}
N -880 -60 -900 -60 {lab=active}
N -900 -60 -900 0 {lab=active}
N -900 0 -900 60 {lab=active}
N -900 60 -880 60 {lab=active}
N -840 -30 -840 0 {lab=active_b}
N -840 0 -840 30 {lab=active_b}
N -840 -90 -840 -110 {lab=vdd}
N -840 -60 -810 -60 {lab=vdd}
N -810 -60 -810 -110 {lab=vdd}
N -810 -110 -840 -110 {lab=vdd}
N -840 90 -840 110 {lab=vss}
N -840 60 -810 60 {lab=vss}
N -810 60 -810 110 {lab=vss}
N -810 110 -840 110 {lab=vss}
N -840 0 -690 0 {lab=active_b}
N -690 0 -580 0 {lab=active_b}
N -690 60 -690 80 {lab=vss}
N -560 -60 -580 -60 {lab=active_b}
N -580 -60 -580 0 {lab=active_b}
N -580 0 -580 60 {lab=active_b}
N -580 60 -560 60 {lab=active_b}
N -520 -30 -520 0 {lab=cascode}
N -520 0 -520 30 {lab=cascode}
N -520 -90 -520 -110 {lab=vdd}
N -520 -60 -490 -60 {lab=vdd}
N -490 -60 -490 -110 {lab=vdd}
N -490 -110 -520 -110 {lab=vdd}
N -520 90 -520 110 {lab=vss}
N -520 60 -490 60 {lab=vss}
N -490 60 -490 110 {lab=vss}
N -490 110 -520 110 {lab=vss}
N -520 0 -370 0 {lab=cascode}
N -370 0 -300 0 {lab=cascode}
N -370 60 -370 80 {lab=vss}
N -140 -320 -140 -340 {lab=vdd}
N -180 -290 -200 -290 {lab=gate}
N -140 -260 -140 -220 {lab=boost}
N -140 -220 -110 -220 {lab=boost}
N -110 -220 -60 -220 {lab=boost}
N -60 -220 640 -220 {lab=boost}
N -140 -290 -110 -290 {lab=boost}
N -110 -290 -110 -220 {lab=boost}
N -140 -220 -140 -20 {lab=boost}
N -140 40 -140 300 {lab=well}
N -60 -160 -60 -140 {lab=vss}
N -180 360 -200 360 {lab=track_b}
N -140 390 -140 410 {lab=vss}
N -140 360 -110 360 {lab=vss}
N -110 360 -110 410 {lab=vss}
N -110 410 -140 410 {lab=vss}
N -140 330 -140 300 {lab=well}
N 0 360 0 380 {lab=vss}
N 150 360 150 380 {lab=vss}
N 280 360 260 360 {lab=vdd}
N 280 420 280 440 {lab=vss}
N 80 -60 60 -60 {lab=cascode}
N 60 -60 60 0 {lab=cascode}
N 60 0 60 60 {lab=cascode}
N 60 60 80 60 {lab=cascode}
N 120 -30 120 0 {lab=pgate}
N 120 0 120 30 {lab=pgate}
N 20 0 60 0 {lab=cascode}
N 120 -90 120 -110 {lab=vdd}
N 120 -60 150 -60 {lab=vdd}
N 150 -60 150 -110 {lab=vdd}
N 150 -110 120 -110 {lab=vdd}
N 120 60 150 60 {lab=well}
N 150 60 150 90 {lab=well}
N 150 90 120 90 {lab=well}
N 120 90 120 300 {lab=well}
N 120 0 300 0 {lab=pgate}
N 300 0 500 0 {lab=pgate}
N 500 0 600 0 {lab=pgate}
N 300 0 300 30 {lab=pgate}
N 300 90 300 300 {lab=well}
N 500 0 500 30 {lab=pgate}
N 500 60 470 60 {lab=well}
N 470 60 470 90 {lab=well}
N 470 90 500 90 {lab=well}
N 500 90 500 300 {lab=well}
N 640 -30 640 -50 {lab=boost}
N 640 -50 640 -220 {lab=boost}
N 640 0 670 0 {lab=boost}
N 670 0 670 -50 {lab=boost}
N 670 -50 640 -50 {lab=boost}
N 540 60 640 60 {lab=gate}
N 640 30 640 60 {lab=gate}
N 640 60 740 60 {lab=gate}
N 740 60 860 60 {lab=gate}
N 860 60 960 60 {lab=gate}
N 960 60 1160 60 {lab=gate}
N 740 60 740 120 {lab=gate}
N 700 150 680 150 {lab=vdd}
N 740 180 740 200 {lab=cascode}
N 740 150 770 150 {lab=well}
N 770 150 770 300 {lab=well}
N 860 120 860 140 {lab=vss}
N 960 60 960 240 {lab=gate}
N 960 240 980 240 {lab=gate}
N 1020 240 1050 240 {lab=well}
N 1050 240 1050 270 {lab=well}
N 1050 270 1020 270 {lab=well}
N 1160 60 1160 140 {lab=gate}
N 1160 140 1180 140 {lab=gate}
N 1020 210 1020 190 {lab=vin}
N 1020 190 1220 190 {lab=vin}
N 1220 190 1220 170 {lab=vin}
N 1220 190 1220 230 {lab=vin}
N 1220 110 1220 90 {lab=vout}
N 1220 90 1320 90 {lab=vout}
N 1220 140 1250 140 {lab=well}
N 1250 140 1250 300 {lab=well}
N -140 300 0 300 {lab=well}
N 0 300 120 300 {lab=well}
N 120 300 150 300 {lab=well}
N 150 300 280 300 {lab=well}
N 280 300 300 300 {lab=well}
N 300 300 500 300 {lab=well}
N 500 300 770 300 {lab=well}
N 770 300 1020 300 {lab=well}
N 1020 300 1250 300 {lab=well}
N 1020 270 1020 300 {lab=well}
C {lab_wire.sym} -2520 0 0 0 {name=l1 lab=sample_in}
C {lab_pin.sym} -2580 80 3 0 {name=l2 lab=vss}
C {lab_pin.sym} -2420 -110 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} -2420 110 3 0 {name=l4 lab=vss}
C {lab_pin.sym} -2270 80 3 0 {name=l5 lab=vss}
C {lab_wire.sym} -2200 0 0 0 {name=l6 lab=sample_b}
C {lab_pin.sym} -2100 -230 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} -2160 -180 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -2030 -60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -1960 -40 3 0 {name=l10 lab=vss}
C {lab_wire.sym} -2030 -120 0 0 {name=l11 lab=track_feed}
C {lab_pin.sym} -2100 110 3 0 {name=l12 lab=vss}
C {lab_pin.sym} -1900 80 3 0 {name=l13 lab=vss}
C {lab_wire.sym} -1990 0 0 0 {name=l14 lab=track}
C {lab_pin.sym} -1720 -110 1 0 {name=l15 lab=vdd}
C {lab_pin.sym} -1720 110 3 0 {name=l16 lab=vss}
C {lab_pin.sym} -1570 80 3 0 {name=l17 lab=vss}
C {lab_pin.sym} -1500 0 0 1 {name=l18 lab=track_b}
C {lab_pin.sym} -1300 0 0 0 {name=l19 lab=sample_b}
C {lab_pin.sym} -1200 -110 1 0 {name=l20 lab=vdd}
C {lab_pin.sym} -1130 60 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -1260 210 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -1200 260 3 0 {name=l23 lab=vss}
C {lab_pin.sym} -1080 230 3 0 {name=l24 lab=vss}
C {lab_wire.sym} -1130 150 0 0 {name=l25 lab=active_feed}
C {lab_pin.sym} -1020 80 3 0 {name=l26 lab=vss}
C {lab_wire.sym} -1100 0 0 0 {name=l27 lab=active}
C {lab_pin.sym} -840 -110 1 0 {name=l28 lab=vdd}
C {lab_pin.sym} -840 110 3 0 {name=l29 lab=vss}
C {lab_pin.sym} -690 80 3 0 {name=l30 lab=vss}
C {lab_wire.sym} -750 0 0 0 {name=l31 lab=active_b}
C {lab_pin.sym} -520 -110 1 0 {name=l32 lab=vdd}
C {lab_pin.sym} -520 110 3 0 {name=l33 lab=vss}
C {lab_pin.sym} -370 80 3 0 {name=l34 lab=vss}
C {lab_pin.sym} -300 0 0 1 {name=l35 lab=cascode}
C {lab_pin.sym} -140 -340 1 0 {name=l36 lab=vdd}
C {lab_pin.sym} -200 -290 0 0 {name=l37 lab=gate}
C {lab_wire.sym} 260 -220 0 0 {name=l38 lab=boost}
C {lab_pin.sym} -60 -140 3 0 {name=l39 lab=vss}
C {lab_pin.sym} -200 360 0 0 {name=l40 lab=track_b}
C {lab_pin.sym} -140 410 3 0 {name=l41 lab=vss}
C {lab_pin.sym} 0 380 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 150 380 3 0 {name=l43 lab=vss}
C {lab_pin.sym} 260 360 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 280 440 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l46 lab=cascode}
C {lab_pin.sym} 120 -110 1 0 {name=l47 lab=vdd}
C {lab_wire.sym} 220 0 0 0 {name=l48 lab=pgate}
C {lab_wire.sym} 810 60 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 680 150 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 740 200 3 0 {name=l51 lab=cascode}
C {lab_pin.sym} 860 140 3 0 {name=l52 lab=vss}
C {lab_wire.sym} 420 300 0 0 {name=l53 lab=well}
C {ipin.sym} 1220 230 3 0 {name=p1 lab=vin}
C {opin.sym} 1320 90 0 0 {name=p2 lab=vout}
C {ipin.sym} -2800 0 0 0 {name=p3 lab=sample}
C {iopin.sym} -2800 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -2800 -280 0 0 {name=p5 lab=vss}
