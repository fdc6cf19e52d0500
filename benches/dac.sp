trimsar sar_dac bench: bit steps, mid-scale DNL, MSB undershoot and settling

* TIMING
* One event every period. Each level is read over the settled part of its window, from quiet after
* the event to 50 ns before the next one.
.param period=4u quiet=2u edge=2n
.param t1={1*period} t2={2*period} t3={3*period} t4={4*period} t5={5*period} t6={6*period}
.param t7={7*period} t8={8*period} t9={9*period} t10={10*period} t11={11*period} t12={12*period}
.param t13={13*period} t14={14*period} tstop={15*period}
.param charge_current=50n charge_time=1u
.csparam supply={vdd} period={period} quiet={quiet} charge={charge_current*(charge_time+2n)}

Vsupply vdd 0 {vdd}

* ARRAY
xdut top_p top_n dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vdd 0 sar_dac

* Comparator input, sampling-switch junction and their wires, estimated until those cells load
* this bench
.param bench_load=20f
.csparam bench_load={bench_load*cap_cpara}
xload_p top_p 0 cparasitic c={bench_load}
xload_n top_n 0 cparasitic c={bench_load}

* The top plates float once the sampling switches open, and the switch is not part of this bench.
* .ic sets them for the operating point only and leaves no load in the transient, where a bias
* resistor would drain them. The values are the preset just after sampling inputs 5% from either
* rail.
.ic v(top_p)={0.05*vdd} v(top_n)={0.95*vdd}

* CODE SEQUENCE
* t1       bit 9 falls as bit 8 rises (undershoot)
* t2       bit 8 falls alone (settling)
* t3, t4   bit 9 rises, then falls
* t5..t12  bits 7 to 0 rise in turn
* t13, t14 a known charge onto top_p, then top_n (total top-plate capacitance)
Vcode_p9 code_p9 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
Vcode_n9 code_n9 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
Vcode_p8 code_p8 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
Vcode_n8 code_n8 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
Vcode_p7 code_p7 0 PWL(0 0 {t5} 0 {t5+edge} {vdd})
Vcode_n7 code_n7 0 PWL(0 {vdd} {t5} {vdd} {t5+edge} 0)
Vcode_p6 code_p6 0 PWL(0 0 {t6} 0 {t6+edge} {vdd})
Vcode_n6 code_n6 0 PWL(0 {vdd} {t6} {vdd} {t6+edge} 0)
Vcode_p5 code_p5 0 PWL(0 0 {t7} 0 {t7+edge} {vdd})
Vcode_n5 code_n5 0 PWL(0 {vdd} {t7} {vdd} {t7+edge} 0)
Vcode_p4 code_p4 0 PWL(0 0 {t8} 0 {t8+edge} {vdd})
Vcode_n4 code_n4 0 PWL(0 {vdd} {t8} {vdd} {t8+edge} 0)
Vcode_p3 code_p3 0 PWL(0 0 {t9} 0 {t9+edge} {vdd})
Vcode_n3 code_n3 0 PWL(0 {vdd} {t9} {vdd} {t9+edge} 0)
Vcode_p2 code_p2 0 PWL(0 0 {t10} 0 {t10+edge} {vdd})
Vcode_n2 code_n2 0 PWL(0 {vdd} {t10} {vdd} {t10+edge} 0)
Vcode_p1 code_p1 0 PWL(0 0 {t11} 0 {t11+edge} {vdd})
Vcode_n1 code_n1 0 PWL(0 {vdd} {t11} {vdd} {t11+edge} 0)
Vcode_p0 code_p0 0 PWL(0 0 {t12} 0 {t12+edge} {vdd})
Vcode_n0 code_n0 0 PWL(0 {vdd} {t12} {vdd} {t12+edge} 0)

* The probes push 50 fC into each top plate, which is 7.7 mV on 6.5 pF.
Icharge_p 0 top_p PWL(0 0 {t13} 0 {t13+edge} {charge_current} {t13+charge_time} {charge_current}
+ {t13+charge_time+edge} 0)
Icharge_n 0 top_n PWL(0 0 {t14} 0 {t14+edge} {charge_current} {t14+charge_time} {charge_current}
+ {t14+charge_time+edge} 0)

* Control logic outputs reach the core through kit buffers
xbuf_p9 dac_p9 code_p9 vdd 0 sg13g2_buf_1
xbuf_p8 dac_p8 code_p8 vdd 0 sg13g2_buf_1
xbuf_p7 dac_p7 code_p7 vdd 0 sg13g2_buf_1
xbuf_p6 dac_p6 code_p6 vdd 0 sg13g2_buf_1
xbuf_p5 dac_p5 code_p5 vdd 0 sg13g2_buf_1
xbuf_p4 dac_p4 code_p4 vdd 0 sg13g2_buf_1
xbuf_p3 dac_p3 code_p3 vdd 0 sg13g2_buf_1
xbuf_p2 dac_p2 code_p2 vdd 0 sg13g2_buf_1
xbuf_p1 dac_p1 code_p1 vdd 0 sg13g2_buf_1
xbuf_p0 dac_p0 code_p0 vdd 0 sg13g2_buf_1
xbuf_n9 dac_n9 code_n9 vdd 0 sg13g2_buf_1
xbuf_n8 dac_n8 code_n8 vdd 0 sg13g2_buf_1
xbuf_n7 dac_n7 code_n7 vdd 0 sg13g2_buf_1
xbuf_n6 dac_n6 code_n6 vdd 0 sg13g2_buf_1
xbuf_n5 dac_n5 code_n5 vdd 0 sg13g2_buf_1
xbuf_n4 dac_n4 code_n4 vdd 0 sg13g2_buf_1
xbuf_n3 dac_n3 code_n3 vdd 0 sg13g2_buf_1
xbuf_n2 dac_n2 code_n2 vdd 0 sg13g2_buf_1
xbuf_n1 dac_n1 code_n1 vdd 0 sg13g2_buf_1
xbuf_n0 dac_n0 code_n0 vdd 0 sg13g2_buf_1

* The 20 ns ceiling holds the step, and with it the drain described below, steady in each window
.tran 10n {tstop} 0 20n

.control
set num_threads=1
save top_p top_n dac_p8
run
let vd = v(top_p) - v(top_n)
let lsb = 2 * supply / 1024

* SETTLED LINES
* The kit's cap_cmim puts 55 mOhm in series with every unit. With Gear integration ngspice then
* drains the floating top plates like a conductance of 1e-10 to 4e-10 S to ground, which follows
* the time step and not reltol, and which moves a bit-0 step by a few percent over a window. Each
* window's level is therefore a straight line through two settled points, and every step is read
* as the jump between the lines on either side of its event. The lines are drawn for the
* difference and for each top plate (top_n with its sign turned, so its weights read like top_p's).
* A failed read leaves its slot at its index, so only a full count of reads lets a figure through.
let plate_n = -v(top_n)
let early = vector(15)
let late = vector(15)
let early_p = vector(15)
let late_p = vector(15)
let early_n = vector(15)
let late_n = vector(15)
let reads = 0
let window = 0
while window < 15
  let moment = window * period + quiet
  unlet level
  unlet level_p
  unlet level_n
  meas tran level find vd at=$&moment > /dev/null
  meas tran level_p find v(top_p) at=$&moment > /dev/null
  meas tran level_n find plate_n at=$&moment > /dev/null
  let early[window] = level
  let early_p[window] = level_p
  let early_n[window] = level_n
  let reads = reads + 1 + 0 * (level + level_p + level_n)
  let moment = (window + 1) * period - 50e-9
  unlet level
  unlet level_p
  unlet level_n
  meas tran level find vd at=$&moment > /dev/null
  meas tran level_p find v(top_p) at=$&moment > /dev/null
  meas tran level_n find plate_n at=$&moment > /dev/null
  let late[window] = level
  let late_p[window] = level_p
  let late_n[window] = level_n
  let reads = reads + 1 + 0 * (level + level_p + level_n)
  let window = window + 1
end

if reads eq 30
  let span = period - quiet - 50e-9
  let slope = (late - early) / span
  let jump = early[1,14] - slope[1,14] * quiet - late[0,13] - slope[0,13] * 50e-9
  let slope_p = (late_p - early_p) / span
  let jump_p = early_p[1,14] - slope_p[1,14] * quiet - late_p[0,13] - slope_p[0,13] * 50e-9
  let slope_n = (late_n - early_n) / span
  let jump_n = early_n[1,14] - slope_n[1,14] * quiet - late_n[0,13] - slope_n[0,13] * 50e-9

* BIT WEIGHTS
* A rising P code bit pulls top_p down and top_n up, so every weight is positive when the sign
* is right.
  let weight9 = (jump[3] - jump[2]) / 2
  let weight8 = jump[1]
  let weight7 = -jump[4]
  let weight6 = -jump[5]
  let weight5 = -jump[6]
  let weight4 = -jump[7]
  let weight3 = -jump[8]
  let weight2 = -jump[9]
  let weight1 = -jump[10]
  let weight0 = -jump[11]
  let lower = weight8 + weight7 + weight6 + weight5 + weight4 + weight3 + weight2 + weight1 + weight0
  let average_lsb = (weight9 + lower) / 1023
  let dnl_msb_lsb = (weight9 - lower) / average_lsb - 1
  print dnl_msb_lsb

* TOP-PLATE PARASITIC
* On one side the ten bits and the terminating unit (taken as bit 0's weight) move the plate by
* VDD times their share of its capacitance, and the rest is the capacitance to ground. The total
* comes from the charge step, read on the plate that took it. The bench's own load is taken off,
* so the figure is the array's.
  let moved_p = (jump_p[3] - jump_p[2]) / 2 + jump_p[1] - jump_p[4] - jump_p[5] - jump_p[6]
  let moved_p = moved_p - jump_p[7] - jump_p[8] - jump_p[9] - jump_p[10] - 2 * jump_p[11]
  let moved_n = (jump_n[3] - jump_n[2]) / 2 + jump_n[1] - jump_n[4] - jump_n[5] - jump_n[6]
  let moved_n = moved_n - jump_n[7] - jump_n[8] - jump_n[9] - jump_n[10] - 2 * jump_n[11]
  let total_p = charge / jump_p[12]
  let total_n = -charge / jump_n[13]
  let top_parasitic_p_ff = 1e15 * (total_p * (1 - moved_p / supply) - bench_load)
  let top_parasitic_n_ff = 1e15 * (total_n * (1 - moved_n / supply) - bench_load)
  let top_parasitic_difference_ff = top_parasitic_p_ff - top_parasitic_n_ff
  print top_parasitic_p_ff top_parasitic_n_ff top_parasitic_difference_ff

* INPUT RANGE
* The codes reach 0 and 1023 where the differential input passes 511 average steps from
* mid-scale. Ideal steps would put that at 0.998 VDD. The bench's load stands in for the switch
* and comparator here.
  let clip_input_vdd = 511 * average_lsb / supply
  print clip_input_vdd

* BIT 8 SETTLING
* From the falling edge of dac_p8 at the driver input to the last time the difference leaves
* 0.1 LSB of its settled line.
  let begin8 = 2 * period
  let end8 = 3 * period - 50e-9
  let half = supply / 2
  let tolerance = 0.1 * lsb
  let final8 = early[2] + slope[2] * (time - begin8 - quiet)
  let error8 = abs(vd - final8)
  meas tran edge8 when v(dac_p8)=$&half fall=1 from=$&begin8 to=$&end8 > /dev/null
  meas tran quiet8 when error8=$&tolerance fall=last from=$&begin8 to=$&end8 > /dev/null
  let settle_us = (quiet8 - edge8) * 1e6
  print settle_us
end

* UNDERSHOOT WHEN BITS 9 AND 8 MOVE TOGETHER
let dip_before = period - 50e-9
let dip_end = period + quiet
meas tran start_p find v(top_p) at=$&dip_before > /dev/null
meas tran start_n find v(top_n) at=$&dip_before > /dev/null
meas tran lowest_p min v(top_p) from=$&period to=$&dip_end > /dev/null
meas tran highest_n max v(top_n) from=$&period to=$&dip_end > /dev/null
let dip_p = start_p - lowest_p
let dip_n = highest_n - start_n
let dip_mv = 1000 * (dip_p + 0 * dip_n)
if dip_n > dip_p
  let dip_mv = 1000 * dip_n
end
print dip_mv
.endc
.end
