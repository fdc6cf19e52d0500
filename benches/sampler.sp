trimsar sampler bench: bootstrapped switches, array and comparator load through rail-to-rail inputs

* SUPPLY AND TIMING
* Conversions of 12 clocks start at t1 to t6. Sampling takes clocks 0 and 1, bit 9 is decided in
* clock 2, and from clock 3 on bit 12-c takes its decision while bit 11-c is raised.
.param tclk={100u/12} tconv=100u tsample={2*tclk} edge=2n
.param t1=100u t2=200u t3=300u t4=400u t5=500u t6=600u tstop={t6+30u}
Vsupply vdd 0 {vdd}

* INPUTS
* Differential input of each conversion as a fraction of VDD. Conversion 1 is the first sample
* after reset, from discharged boost capacitors. Conversions 3 and 6 step the inputs by dstep
* 8 us into sampling to measure the tracking time constant.
.param d1=0.95 d2=-0.95 d3=0.95 d4=-0.90 d5=0.90 d6=0 dstep=10m tprobe=8u
.func pos(d) {vdd/2*(1+d)}
.func neg(d) {vdd/2*(1-d)}
Vsrc_p src_p 0 PWL(0 {pos(d1)} {t2-50u} {pos(d1)} {t2-49u} {pos(d2)} {t3-50u} {pos(d2)} {t3-49u} {pos(d3)}
+ {t3+tprobe} {pos(d3)} {t3+tprobe+1n} {pos(d3)-dstep} {t4-50u} {pos(d3)-dstep} {t4-49u} {pos(d4)}
+ {t5-50u} {pos(d4)} {t5-49u} {pos(d5)} {t6-50u} {pos(d5)} {t6-49u} {pos(d6)}
+ {t6+tprobe} {pos(d6)} {t6+tprobe+1n} {pos(d6)+dstep})
Vsrc_n src_n 0 PWL(0 {neg(d1)} {t2-50u} {neg(d1)} {t2-49u} {neg(d2)} {t3-50u} {neg(d2)} {t3-49u} {neg(d3)}
+ {t3+tprobe} {neg(d3)} {t3+tprobe+1n} {neg(d3)+dstep} {t4-50u} {neg(d3)+dstep} {t4-49u} {neg(d4)}
+ {t5-50u} {neg(d4)} {t5-49u} {neg(d5)} {t6-50u} {neg(d5)} {t6-49u} {neg(d6)}
+ {t6+tprobe} {neg(d6)} {t6+tprobe+1n} {neg(d6)-dstep})
Rsrc_p src_p in_p 10k
Rsrc_n src_n in_n 10k

* DEVICES UNDER TEST
xsw_p in_p top_p sample vdd 0 bootstrap_switch
xsw_n in_n top_n sample vdd 0 bootstrap_switch
xdac top_p top_n dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vdd 0 sar_dac
* Comparator inputs as load, trim at mid-code 10000 and strobe held low
xcomp top_p top_n strobe vdd 0 0 0 0 decision vdd 0 comparator

* Estimated routes of the core, until it is drawn
xwire_top_p top_p 0 cparasitic c=10f
xwire_top_n top_n 0 cparasitic c=10f
xwire_sample sample 0 cparasitic c=8f
xwire_strobe strobe 0 cparasitic c=5f

* The previous residue sits at the opposite rail and the boost capacitors are empty.
.ic v(top_p)={neg(d1)} v(top_n)={pos(d1)} v(xsw_p.boost)=0 v(xsw_n.boost)=0

* CONTROL
xbuf_sample sample sample_ctl vdd 0 sg13g2_buf_1
xbuf_strobe strobe strobe_ctl vdd 0 sg13g2_buf_1
Vstrobe strobe_ctl 0 0
Vsample sample_ctl 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t1+tsample} {vdd} {t1+tsample+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+tsample} {vdd} {t2+tsample+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+tsample} {vdd} {t3+tsample+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t4+tsample} {vdd} {t4+tsample+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t5+tsample} {vdd} {t5+tsample+edge} 0
+ {t6} 0 {t6+edge} {vdd} {t6+tsample} {vdd} {t6+tsample+edge} 0)

* CODE SEQUENCE
* Ideal decisions for each input. A P bit is raised in clock 11-b and takes its decision in clock
* 12-b (bit 0 keeps its raise, its decision only goes to the code register); every bit returns to
* the preset with the next conversion. The N side is the complement.
.func bit(c, b) {floor(c/pow(2, b)) - 2*floor(c/pow(2, b+1))}
.param c1={min(1023, floor(512*(1+d1)))} c2={min(1023, floor(512*(1+d2)))} c3={min(1023, floor(512*(1+d3)))}
.param c4={min(1023, floor(512*(1+d4)))} c5={min(1023, floor(512*(1+d5)))} c6={min(1023, floor(512*(1+d6)))}
.subckt code_line dac vdd b=0 side=1
.param preset={b == 9 ? 1 : 0}
.param raise={(11-b)*tclk} decide={min(12-b, 11.5)*tclk}
.func level(x) {vdd*(side*x + (1-side)*(1-x))}
.func keep(c) {b == 0 ? 1 : bit(c, b)}
Vcode code 0 PWL(0 {level(preset)}
+ {t1+raise} {level(preset)} {t1+raise+edge} {level(1)} {t1+decide} {level(1)} {t1+decide+edge} {level(keep(c1))}
+ {t2} {level(keep(c1))} {t2+edge} {level(preset)}
+ {t2+raise} {level(preset)} {t2+raise+edge} {level(1)} {t2+decide} {level(1)} {t2+decide+edge} {level(keep(c2))}
+ {t3} {level(keep(c2))} {t3+edge} {level(preset)}
+ {t3+raise} {level(preset)} {t3+raise+edge} {level(1)} {t3+decide} {level(1)} {t3+decide+edge} {level(keep(c3))}
+ {t4} {level(keep(c3))} {t4+edge} {level(preset)}
+ {t4+raise} {level(preset)} {t4+raise+edge} {level(1)} {t4+decide} {level(1)} {t4+decide+edge} {level(keep(c4))}
+ {t5} {level(keep(c4))} {t5+edge} {level(preset)}
+ {t5+raise} {level(preset)} {t5+raise+edge} {level(1)} {t5+decide} {level(1)} {t5+decide+edge} {level(keep(c5))}
+ {t6} {level(keep(c5))} {t6+edge} {level(preset)}
+ {t6+raise} {level(preset)} {t6+raise+edge} {level(1)} {t6+decide} {level(1)} {t6+decide+edge} {level(keep(c6))})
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

* Trapezoidal integration. Gear at its default truncation tolerance lets a node that a PMOS
* charges up to VDD overshoot the rail by up to 1.6 mV at the end of the ramp; trap and Gear
* with trtol=1 show no such overshoot and agree on every real edge overshoot within 0.1 mV.
.option method=trap

* HANDED TO THE CONTROL BLOCK
.csparam lsb={2*vdd/1024} rsource=10k
.csparam open1={t1+tsample} open2={t2+tsample} open3={t3+tsample} open4={t4+tsample} open5={t5+tsample} open6={t6+tsample}
.csparam step3={t3+tprobe} step6={t6+tprobe} charged6={t6-1u}

.control
set num_threads=1
save v(vdd) v(src_p) v(src_n) v(in_p) v(in_n) v(top_p) v(top_n) v(sample)
+ xsw_p.gate xsw_p.boost xsw_p.well xsw_p.pgate xsw_p.cascode xsw_p.sample_in xsw_p.sample_b
+ xsw_p.track xsw_p.track_feed xsw_p.track_b xsw_p.active xsw_p.active_feed xsw_p.active_b
+ xsw_n.gate xsw_n.boost xsw_n.well xsw_n.pgate xsw_n.cascode xsw_n.sample_in xsw_n.sample_b
+ xsw_n.track xsw_n.track_feed xsw_n.track_b xsw_n.active xsw_n.active_feed xsw_n.active_b
run

define max2(x, y) ((x) + (y) + abs((x) - (y)))/2
define min2(x, y) ((x) + (y) - abs((x) - (y)))/2

* SAMPLED VALUE
* Held differential top-plate voltage 3 us after the switches open, before any bottom plate
* moves, against the differential source at the opening edge.
let held = v(top_p) - v(top_n)
let source = v(src_p) - v(src_n)
foreach k 1 2 3 4 5 6
  let edge = open$k
  let later = open$k + 3u
  meas tran source$k find source at=$&edge
  meas tran held$k find held at=$&later
  let error$k = abs(held$k - source$k)/lsb
end
let error_lsb = max2(max2(max2(error1, error2), max2(error3, error4)), max2(error5, error6))
let error_first_lsb = error1

* TRACKING
* Each step moves a source by dstep towards mid-rail while its switch is on. tau is the time to
* 63.2 percent of the top-plate move. The on-resistance follows from the split of the remaining
* step between the source resistor and the switch at that moment.
let settle = 6u
let done3 = step3 + settle
let done6 = step6 + settle

meas tran high_before find v(top_p) at=$&step3
meas tran high_after find v(top_p) at=$&done3
let high_level = high_before + 0.632*(high_after - high_before)
meas tran high_cross when v(top_p)=$&high_level fall=1 from=$&step3
meas tran high_src find v(src_p) at=$&high_cross
meas tran high_in find v(in_p) at=$&high_cross
meas tran high_top find v(top_p) at=$&high_cross
let tau_high_us = (high_cross - step3)*1e6
let ron_high_kohm = (high_in - high_top)*rsource/(high_src - high_in)/1e3

meas tran low_before find v(top_n) at=$&step3
meas tran low_after find v(top_n) at=$&done3
let low_level = low_before + 0.632*(low_after - low_before)
meas tran low_cross when v(top_n)=$&low_level rise=1 from=$&step3
meas tran low_src find v(src_n) at=$&low_cross
meas tran low_in find v(in_n) at=$&low_cross
meas tran low_top find v(top_n) at=$&low_cross
let tau_low_us = (low_cross - step3)*1e6
let ron_low_kohm = (low_top - low_in)*rsource/(low_in - low_src)/1e3

meas tran mid_before find v(top_p) at=$&step6
meas tran mid_after find v(top_p) at=$&done6
let mid_level = mid_before + 0.632*(mid_after - mid_before)
meas tran mid_cross when v(top_p)=$&mid_level rise=1 from=$&step6
meas tran mid_src find v(src_p) at=$&mid_cross
meas tran mid_in find v(in_p) at=$&mid_cross
meas tran mid_top find v(top_p) at=$&mid_cross
let tau_mid_us = (mid_cross - step6)*1e6
let ron_mid_kohm = (mid_top - mid_in)*rsource/(mid_in - mid_src)/1e3

let switch_ron_kohm = max2(max2(ron_low_kohm, ron_mid_kohm), ron_high_kohm)

* BOOST
* Gate-source voltage while tracking against the charge on Cb in hold gives Cb over the
* gate-node load.
let boosted = step6 - 1u
let gate_source = v(xsw_p.gate) - v(xsw_p.well)
let cb_voltage = v(xsw_p.boost) - v(xsw_p.well)
meas tran vgs_boost find gate_source at=$&boosted
meas tran vcb_hold find cb_voltage at=$&charged6
let share = vgs_boost/vcb_hold
let boost_load_ratio = share/(1 - share)

* STRESS
* Every node of both switches goes to switch_nodes.txt; benches/switch_stress.py reads the
* switch's devices from the netlist that signoff hands the run and prints stress_headroom_mv,
* the supply less the largest span between any two terminals of any device, bulk included.
set wr_vecnames
set wr_singlescale
wrdata switch_nodes.txt v(vdd) v(in_p) v(in_n) v(top_p) v(top_n) v(sample)
+ xsw_p.gate xsw_p.boost xsw_p.well xsw_p.pgate xsw_p.cascode xsw_p.sample_in xsw_p.sample_b
+ xsw_p.track xsw_p.track_feed xsw_p.track_b xsw_p.active xsw_p.active_feed xsw_p.active_b
+ xsw_n.gate xsw_n.boost xsw_n.well xsw_n.pgate xsw_n.cascode xsw_n.sample_in xsw_n.sample_b
+ xsw_n.track xsw_n.track_feed xsw_n.track_b xsw_n.active xsw_n.active_feed xsw_n.active_b

print error_lsb error_first_lsb
print tau_low_us tau_mid_us tau_high_us
print ron_low_kohm ron_mid_kohm ron_high_kohm switch_ron_kohm
print boost_load_ratio
.endc

.end
