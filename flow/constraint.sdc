current_design sar_logic

set clk_period 8333.0

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]

# The strobe is the enable gated with the inverted clock, so it rises at the falling edge of clk.
# A combinational generated clock takes its latency through the gate's clock pin only; a divided
# one would also trace through the enable's register.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports strobe]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DESIGN RULES
set_max_fanout 8 [current_design]  ;# the kit's Liberty limit, which holds on clock nets too

# DRIVERS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]  ;# the host's clock and reset buffers
set_drive 20 [get_ports decision]  ;# the comparator's latch, a 0.6 um PMOS pair in series (kOhm)

# LOADS
# About 250 um of Metal3 to the far end of the DAC driver rows (0.17 fF/um) and the gate there.
set_load 0.05 [get_ports {sample strobe dac_p[*] dac_n[*]}]
set_load 0.01 [get_ports {data[*] valid}]  ;# a macro pin and one gate of the host

# ANALOG CORE
# The comparator decides about 2.3 us after the strobe's rising edge at the slow corner (ss,
# 1.08 V, -40 C), where its input pair passes 14 nA a side (the note on M1 and M2 in its
# schematic); an input nearer its offset takes longer. It keeps its decision in its latch until
# the next strobe.
set comparator_decision 2300.0
set_input_delay -clock strobe -max $comparator_decision [get_ports decision]
set_input_delay -clock strobe -min 0 [get_ports decision]

# The DAC and the sampling switches settle within 2 us, so they must be driven 2 us ahead of the
# strobe, and they must hold until the comparator has decided.
set_output_delay -clock strobe -max 2000 [get_ports {sample dac_p[*] dac_n[*]}]
set_output_delay -clock strobe -min [expr {-$comparator_decision}] [get_ports {sample dac_p[*] dac_n[*]}]

# HOST
# The host runs on clk and releases rst_n from a register of its own, so recovery and removal
# are timed. It takes data and valid at the next rising edge. Each side has a fifth of the period.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {data[*] valid}]

# STROBE GATE
# The gate is the one cell ahead of the strobe port that passes the clock and also takes a
# signal that carries none, the enable.
set strobe_gates {}
foreach cell [get_fanin -to [get_ports strobe] -flat -only_cells] {
  if {[get_property $cell is_hierarchical]} continue
  set clocked {}
  set enables {}
  foreach pin [get_pins -of_objects $cell -filter "direction==input"] {
    if {[llength [get_property $pin clocks]]} { lappend clocked $pin } else { lappend enables $pin }
  }
  set output [get_pins -of_objects $cell -filter "direction==output"]
  if {[llength $clocked] == 1 && [llength $enables] == 1 && [llength [get_property $output clocks]]} {
    lappend strobe_gates [list $clocked $enables]
  }
}
if {[llength $strobe_gates] != 1} {
  error "found [llength $strobe_gates] strobe gates, expected one"
}
lassign [lindex $strobe_gates 0] strobe_gate_clock strobe_gate_enable

# OpenSTA infers no clock gating check on the kit's nor2b cell, so the enable is checked against
# the gate's clock pin as data. It may change only while clk is high there, or the strobe
# glitches as a conversion starts.
set_data_check -rise_from $strobe_gate_clock -to $strobe_gate_enable -hold 0
set_data_check -fall_from $strobe_gate_clock -to $strobe_gate_enable -setup 0

# A data check is zero-cycle by default, which puts its setup at the falling edge before the
# launch. These move it to the falling edge after, and keep the hold at the launching edge.
# OpenSTA warns that the pin is no valid endpoint while it reads them, and applies them.
set_multicycle_path -setup 1 -to $strobe_gate_enable
set_multicycle_path -hold -1 -to $strobe_gate_enable
