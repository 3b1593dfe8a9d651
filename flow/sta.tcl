read_liberty $::env(LIBERTY)
read_verilog $::env(OUT)/rx_ctrl.v
link_design rx_ctrl
read_sdc $::env(SDC)

# The reset reaches every register unbuffered until the flow builds its tree, so recovery and
# removal are left to the flow, as the clock tree is.
set sta_recovery_removal_checks_enabled 0

puts "section paths"
report_checks -path_delay min_max -group_path_count 1 -digits 3

# endpoints, without the reset pins and the forwarded clock
puts "section endpoints"
set async_names {}
foreach pin [all_registers -async_pins] {
  dict set async_names [get_full_name $pin] 1
}
foreach pin [all_registers -data_pins] {
  set name [get_full_name $pin]
  if {![dict exists $async_names $name]} {
    set driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    set tied [expr {[llength $driver] == 1 && [get_property [get_cells -of_objects $driver] ref_name] eq "sky130_fd_sc_hd__conb_1"}]
    puts "endpoint $name [get_property $pin slack_max] [get_property $pin slack_min] $tied"
  }
}
foreach port [all_outputs] {
  set name [get_full_name $port]
  if {$name ne "clk125_o"} {
    puts "endpoint $name [get_property $port slack_max] [get_property $port slack_min] 0"
  }
}
puts "section end"
