read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design fujel_seq
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(STA_SPEF)

# Any warning of check_setup, or a driver with loads and no parasitics, voids the figures.
# An output left open (a tie cell's unused side, an unused sum) has no parasitics.
sta::redirect_string_begin
check_setup -verbose
set checks [sta::redirect_string_end]
puts $checks
if {[regexp {Warning} $checks]} {
  puts "sta: constraints incomplete"
  exit 1
}

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  puts "sta: parasitics incomplete"
  exit 1
}
set open_outputs 0
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> name]} continue
  set pin [get_pins $name]
  set net [$pin net]
  if {$net ne "NULL"} {
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    set ports [get_ports -quiet -of_objects $net]
    if {[llength $loads] + [llength $ports] > 0} {
      puts "sta: [get_full_name $pin] drives a net with no parasitics"
      exit 1
    }
  }
  incr open_outputs
}
if {$open_outputs != $unannotated} {
  puts "sta: $unannotated unannotated drivers, $open_outputs of them read"
  exit 1
}

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_power -digits 6

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  puts "sta: no constrained path"
  exit 1
}

# design totals come first: internal, switching, leakage, total
set leakage [lindex [sta::design_power [sta::cmd_scene]] 2]
set area 0.0
set cells [get_cells *]
foreach cell $cells {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}

puts "result setup_slack_ns [format %.3f $setup]"
puts "result hold_slack_ns [format %.3f $hold]"
puts "result leakage_w [format %.6e $leakage]"
puts "result cells [llength $cells]"
puts "result area_um2 [format %.1f $area]"
