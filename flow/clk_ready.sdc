# Timing constraints of rtl/clk_ready.sv for the OpenROAD flow (flow/config.mk) and the flow bench's
# own STA (flow/run.sh). Times in ns. Only ports and leaf pins are named.

# The ring clock: 20 MHz, 50 ns. The ring runs within 1 % of 20 MHz after trim; the counter is
# judged at 50 ns with the 5 % derate of the bench on top.
create_clock -name clk_raw -period 50 [get_ports clk_raw]
# Uncertainty: ring jitter and the tree's skew beyond what the propagated clock shows.
set_clock_uncertainty 0.25 [get_clocks clk_raw]
set_clock_transition 0.3 [get_clocks clk_raw]
# clk_raw comes from lvl_shift (a cross-coupled shifter and a squaring buffer), not a pad.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk_raw]

# en and up are asynchronous to clk_raw: they only reach the flops' asynchronous clears (run_n =
# en & up) and the output ANDs. Assertion of the clear is meant to be immediate; its release is
# synchronised by the two flops sync[1:0], and the count and gate flops hold 0 for two more edges,
# so neither recovery nor removal of the clear is a timing path.
set_false_path -from [get_ports {en up}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en up}]

# clk = clk_raw & gate & run_n is a gated clock, not data. It is declared a clock of its own
# (combinational, same waveform as clk_raw), so the clk port is never timed as a data output.
create_generated_clock -name clk_gated -combinational -source [get_ports clk_raw] [get_ports clk]

# What the gate must meet is a clock-gating check on the AND that gates clk_raw: gate (and run_n)
# may move only while clk_raw is low there, so each enable input is checked against clk_raw's
# rising edge at that AND (setup) and against its falling edge (hold: gate is launched by the same
# falling edge, so it must arrive after that edge has reached the AND, or clk gets a runt pulse).
# OpenSTA infers no clock-gating check on this netlist, so the checks are data checks between the
# AND's pins; the AND is found after synthesis from the clk port back through buffers, and its clock
# input is the one whose fan-in is clk_raw alone. A data check is zero-cycle: the multicycle settings
# put the setup check on the next rising edge and the hold check on the launching falling edge.
proc clk_ready_gating_and {} {
  set net [get_nets clk]
  while 1 {
    set drv [get_pins -of_objects $net -filter "direction == output"]
    if {[llength $drv] != 1} { error "clk_ready.sdc: the clk output has no single driver" }
    set inst [get_cells -of_objects $drv]
    set ins [get_pins -of_objects $inst -filter "direction == input"]
    if {[llength $ins] > 1} { break }
    set net [get_nets -of_objects $ins]
  }
  if {![string match "sg13g2_and*" [get_property $inst ref_name]]} {
    error "clk_ready.sdc: clk is gated by [get_property $inst ref_name], not an AND"
  }
  set clkpin {}
  set enables {}
  foreach p $ins {
    set from [lmap x [get_fanin -to $p -flat -startpoints_only] {get_full_name $x}]
    if {$from eq "clk_raw"} { lappend clkpin $p } else { lappend enables $p }
  }
  if {[llength $clkpin] != 1 || [llength $enables] < 1} {
    error "clk_ready.sdc: no clock input and enable on the gating AND [get_full_name $inst]"
  }
  return [list $clkpin $enables]
}
lassign [clk_ready_gating_and] gating_clk_pin gating_enables
foreach en_pin $gating_enables {
  set_data_check -rise_from $gating_clk_pin -to $en_pin -setup 0
  set_data_check -fall_from $gating_clk_pin -to $en_pin -hold 0
  set_multicycle_path -setup 1 -to $en_pin
  set_multicycle_path -hold -1 -to $en_pin
}

# rdy is read by the monitor's logic, which runs on the gated clock: it is budgeted a fifth of the
# period on both sides.
set_output_delay 10 -clock clk_raw [get_ports rdy]
set_output_delay -min -2 -clock clk_raw [get_ports rdy]
set_load 0.02 [get_ports {clk rdy}]
