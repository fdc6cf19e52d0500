trimsar droop bench: held top plates over one conversion, inputs near either rail

* SUPPLY AND TIMING
* Each conversion samples for two clocks, sets the bottom plates to the code of its input half a
* microsecond after the switches open, and holds for ten clocks (83.3 us) plus margin.
.param tclk={100u/12} tsample={2*tclk} period=102u edge=2n tset=0.5u twindow={10*tclk}
.param t1=20u t2={t1+period} t3={t2+period} t4={t3+period} t5={t4+period} t6={t5+period} tstop={t6+period}
Vsupply vdd 0 {vdd}

* INPUTS
* Differential inputs 2.5, 5 and 10 percent from either rail, as fractions of VDD.
.param d1=0.95 d2=-0.95 d3=0.90 d4=-0.90 d5=0.80 d6=-0.80
.func pos(d) {vdd/2*(1+d)}
.func neg(d) {vdd/2*(1-d)}
Vsrc_p src_p 0 PWL(0 {pos(d1)} {t2-50u} {pos(d1)} {t2-49u} {pos(d2)} {t3-50u} {pos(d2)} {t3-49u} {pos(d3)}
+ {t4-50u} {pos(d3)} {t4-49u} {pos(d4)} {t5-50u} {pos(d4)} {t5-49u} {pos(d5)} {t6-50u} {pos(d5)} {t6-49u} {pos(d6)})
Vsrc_n src_n 0 PWL(0 {neg(d1)} {t2-50u} {neg(d1)} {t2-49u} {neg(d2)} {t3-50u} {neg(d2)} {t3-49u} {neg(d3)}
+ {t4-50u} {neg(d3)} {t4-49u} {neg(d4)} {t5-50u} {neg(d4)} {t5-49u} {neg(d5)} {t6-50u} {neg(d5)} {t6-49u} {neg(d6)})
Rsrc_p src_p in_p 10k
Rsrc_n src_n in_n 10k

* DEVICES UNDER TEST
xsw_p in_p top_p sample vdd 0 bootstrap_switch
xsw_n in_n top_n sample vdd 0 bootstrap_switch
xdac top_p top_n dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vdd 0 sar_dac
* Comparator as load, trim at mid-code 10000, strobed as in a conversion
xcomp top_p top_n strobe vdd 0 0 0 0 decision vdd 0 comparator

* Estimated routes of the core, until it is drawn
xwire_top_p top_p 0 cparasitic c=10f
xwire_top_n top_n 0 cparasitic c=10f
xwire_sample sample 0 cparasitic c=8f
xwire_strobe strobe 0 cparasitic c=5f

* The boost capacitors start charged, as after any earlier conversion.
.ic v(top_p)={vdd/2} v(top_n)={vdd/2} v(xsw_p.boost)={vdd} v(xsw_n.boost)={vdd}

* The comparator load's latch runs on nanoamperes, and at ss_cold the transient stopped with
* "timestep too small" while it decided. The current tolerance is cut to 0.1 pA, as in the
* comparator decks.
.option abstol=1e-13

* CONTROL
xbuf_sample sample sample_ctl vdd 0 sg13g2_buf_1
xbuf_strobe strobe strobe_ctl vdd 0 sg13g2_buf_1
* The strobe is high in the second half of clocks 2 to 11 of each conversion. Its input pair
* leaks from the top plates only while it is high, so the load must be strobed like this.
.subckt strobe_slot plus minus c=2
Vslot plus minus PULSE(0 {vdd} {t1+(c+0.5)*tclk} {edge} {edge} {tclk/2-edge} {period})
.ends strobe_slot
xslot2 strobe_ctl slot2 strobe_slot c=2
xslot3 slot2 slot3 strobe_slot c=3
xslot4 slot3 slot4 strobe_slot c=4
xslot5 slot4 slot5 strobe_slot c=5
xslot6 slot5 slot6 strobe_slot c=6
xslot7 slot6 slot7 strobe_slot c=7
xslot8 slot7 slot8 strobe_slot c=8
xslot9 slot8 slot9 strobe_slot c=9
xslot10 slot9 slot10 strobe_slot c=10
xslot11 slot10 0 strobe_slot c=11
Vsample sample_ctl 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t1+tsample} {vdd} {t1+tsample+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+tsample} {vdd} {t2+tsample+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+tsample} {vdd} {t3+tsample+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t4+tsample} {vdd} {t4+tsample+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t5+tsample} {vdd} {t5+tsample+edge} 0
+ {t6} 0 {t6+edge} {vdd} {t6+tsample} {vdd} {t6+tsample+edge} 0)

* CODE SEQUENCE
* Every bit takes the ideal code of its input at once and returns to the preset with the next
* conversion; the N side is the complement.
.func bit(c, b) {floor(c/pow(2, b)) - 2*floor(c/pow(2, b+1))}
.param c1={min(1023, floor(512*(1+d1)))} c2={min(1023, floor(512*(1+d2)))} c3={min(1023, floor(512*(1+d3)))}
.param c4={min(1023, floor(512*(1+d4)))} c5={min(1023, floor(512*(1+d5)))} c6={min(1023, floor(512*(1+d6)))}
.subckt code_line dac vdd b=0 side=1
.param preset={b == 9 ? 1 : 0} hold={tsample+tset}
.func level(x) {vdd*(side*x + (1-side)*(1-x))}
Vcode code 0 PWL(0 {level(preset)}
+ {t1+hold} {level(preset)} {t1+hold+edge} {level(bit(c1, b))} {t2} {level(bit(c1, b))} {t2+edge} {level(preset)}
+ {t2+hold} {level(preset)} {t2+hold+edge} {level(bit(c2, b))} {t3} {level(bit(c2, b))} {t3+edge} {level(preset)}
+ {t3+hold} {level(preset)} {t3+hold+edge} {level(bit(c3, b))} {t4} {level(bit(c3, b))} {t4+edge} {level(preset)}
+ {t4+hold} {level(preset)} {t4+hold+edge} {level(bit(c4, b))} {t5} {level(bit(c4, b))} {t5+edge} {level(preset)}
+ {t5+hold} {level(preset)} {t5+hold+edge} {level(bit(c5, b))} {t6} {level(bit(c5, b))} {t6+edge} {level(preset)}
+ {t6+hold} {level(preset)} {t6+hold+edge} {level(bit(c6, b))})
xbuf dac code vdd 0 sg13g2_buf_1
.ends code_line
xcode_p9 dac_p9 vdd code_line b=9 side=1
xcode_p8 dac_p8 vdd code_line b=8 side=1
xcode_p7 dac_p7 vdd code_line b=7 side=1
xcode_p6 dac_p6 vdd code_line b=6 side=1
xcode_p5 dac_p5 vdd code_line b=5 side=1
xcode_p4 dac_p4 vdd code_line b=4 side=1
xcode_p3 dac_p3 vdd code_line b=3 side=1
xcode_p2 dac_p2 vdd code_line b=2 side=1
xcode_p1 dac_p1 vdd code_line b=1 side=1
xcode_p0 dac_p0 vdd code_line b=0 side=1
xcode_n9 dac_n9 vdd code_line b=9 side=0
xcode_n8 dac_n8 vdd code_line b=8 side=0
xcode_n7 dac_n7 vdd code_line b=7 side=0
xcode_n6 dac_n6 vdd code_line b=6 side=0
xcode_n5 dac_n5 vdd code_line b=5 side=0
xcode_n4 dac_n4 vdd code_line b=4 side=0
xcode_n3 dac_n3 vdd code_line b=3 side=0
xcode_n2 dac_n2 vdd code_line b=2 side=0
xcode_n1 dac_n1 vdd code_line b=1 side=0
xcode_n0 dac_n0 vdd code_line b=0 side=0

.tran 200n {tstop}

* HANDED TO THE CONTROL BLOCK
.csparam lsb={2*vdd/1024} window={twindow}
.csparam from1={t1+tsample+1u} from2={t2+tsample+1u} from3={t3+tsample+1u}
.csparam from4={t4+tsample+1u} from5={t5+tsample+1u} from6={t6+tsample+1u}

.control
set num_threads=1
save v(top_p) v(top_n)
run

* DRIFT
* Differential top-plate change over ten clocks of hold, starting once the bottom plates have
* taken the code, in LSB with its sign. Note that ngspice lets a node carrying many cap_cmim units
* drift by a millivolt or so over the window, by an amount that follows the time step (the 55 mOhm
* in each unit); both top plates move alike, so little of it reaches the differential figure.
let held = v(top_p) - v(top_n)
foreach k 1 2 3 4 5 6
  let start = from$k
  let stop = from$k + window
  meas tran start$k find held at=$&start
  meas tran stop$k find held at=$&stop
  let drift$k = (stop$k - start$k)/lsb
end
let droop_25_high_lsb = drift1
let droop_25_low_lsb = drift2
let droop_5_high_lsb = drift3
let droop_5_low_lsb = drift4
let droop_10_high_lsb = drift5
let droop_10_low_lsb = drift6
define max2(x, y) ((x) + (y) + abs((x) - (y)))/2
let droop_lsb = max2(max2(abs(drift1), abs(drift2)), max2(abs(drift3), abs(drift4)))

print droop_lsb
print droop_25_high_lsb droop_25_low_lsb droop_5_high_lsb droop_5_low_lsb
print droop_10_high_lsb droop_10_low_lsb
.endc

.end
