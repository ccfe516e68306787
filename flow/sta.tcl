# flow/sta.tcl: the routed logic timed at one of the kit's corners, with only that corner's
# Liberty loaded (OpenSTA inside OpenROAD; flow/run.sh runs it once for slow and once for fast).
#
# Environment: FLOW_RESULTS (the stock flow's results folder: 6_final.odb, .sdc, .spef),
# STA_CORNER (slow or fast, a name for the report), STA_LIBS (that corner's Liberty files).
# Reads the routed database, the final SDC (constraint.sdc as the flow carried it through, with
# the tree's propagated clock) and the parasitics that the flow extracted from the routed wires,
# then prints, in ns (OpenSTA's own slacks, converted from seconds):
#   sta: corner <name>
#   sta: period_ns <the clock's period>
#   sta: setup_slack_ns <worst slack of every max check: setup, recovery, outputs>
#   sta: hold_slack_ns <worst slack of every min check: hold, removal, outputs>
#   sta: setup_paths_failing <max checks with negative slack>
#   sta: hold_paths_failing <min checks with negative slack>
#   sta: derate_late <ratio> derate_early <ratio>
#   sta: unconstrained begin
#   <OpenSTA's check_setup -verbose for inputs with no input delay, outputs with no output delay
#    and unconstrained endpoints: a `Warning: There are N ...` line and N indented names each;
#    nothing when every input, output and endpoint is timed>
#   sta: unconstrained end
# The derates are measured, not read from the SDC: the data-path delay (endpoint arrival less
# startpoint arrival) of the worst setup path and of the worst hold path, as timed, divided by the
# same path's delay timed again with every derate set to 1. Full reports of the worst paths follow.

source [file join [file dirname [file normalize [info script]]] unconstrained.tcl]

set results $::env(FLOW_RESULTS)
set corner  $::env(STA_CORNER)

foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

proc ns {seconds} { return [format %.4f [expr {$seconds * 1e9}]] }

# The worst path end of a kind (max or min) over every path group, as numbers and names: a path
# end that OpenSTA returns lives only until its next search, so nothing else is kept of it.
# Returns {slack_s data_delay_s startpoint_pin endpoint_pin}.
proc worst_end {kind} {
  set worst {}
  foreach pe [find_timing_paths -path_delay $kind -group_path_count 1] {
    set slack [$pe slack]
    if {[llength $worst] == 0 || $slack < [lindex $worst 0]} {
      set path [$pe path]
      set start [$path start_path]
      set worst [list $slack [expr {[$path arrival] - [$start arrival]}] \
                   [get_full_name [$start pin]] [get_full_name [$path pin]]]
    }
  }
  if {[llength $worst] == 0} { error "sta: no $kind path is constrained" }
  return $worst
}

proc failing {kind} {
  set n 0
  foreach pe [find_timing_paths -path_delay $kind -group_path_count 100000 -endpoint_path_count 1 \
                -slack_max 0] {
    if {[$pe slack] < 0} { incr n }
  }
  return $n
}

# A pin or a port by its full name.
proc pin_or_port {name} {
  set pins [get_pins -quiet $name]
  if {[llength $pins] == 1} { return $pins }
  set ports [get_ports -quiet $name]
  if {[llength $ports] == 1} { return $ports }
  error "sta: no single pin or port named $name"
}

# The data-path delay (endpoint arrival less startpoint arrival) of the worst path of a kind
# between two named points.
proc path_delay {kind from to} {
  set pe [lindex [find_timing_paths -path_delay $kind -from [pin_or_port $from] -to [pin_or_port $to]] 0]
  if {$pe eq ""} { error "sta: no $kind path from $from to $to" }
  set path [$pe path]
  return [expr {[$path arrival] - [[$path start_path] arrival]}]
}

# The reference ref is the logic's clock; fb (the divider's output) clocks only the watchdog's
# 2-bit Gray counter and is asynchronous to ref (flow/constraint.sdc): the period printed is ref's,
# and the slacks below are every path group's, fb's own paths too.
set clocks [all_clocks]
if {[llength $clocks] != 2 || [llength [get_clocks -quiet ref]] != 1 || [llength [get_clocks -quiet fb]] != 1} {
  error "sta: clocks [get_full_name $clocks], not ref and fb"
}
# OpenSTA gives the period in the Liberty's time unit, ps for asap7 (as the SDC is written).
set period [get_property [get_clocks ref] period]

set setup [worst_end max]
set hold  [worst_end min]
puts "sta: corner $corner"
puts "sta: period_ns [format %.4f [expr {$period / 1000.0}]]"
puts "sta: setup_slack_ns [ns [lindex $setup 0]]"
puts "sta: hold_slack_ns [ns [lindex $hold 0]]"
puts "sta: setup_paths_failing [failing max]"
puts "sta: hold_paths_failing [failing min]"

# What nothing times (flow/unconstrained.tcl, the same block as the constraints bench's on the
# synthesised netlist): inputs with no input delay, outputs with no output delay and endpoints
# that no constrained path reaches. benches/flow.py counts them and prints the count; the row
# flow_unconstrained reads the constraints bench's count (benches/constraints.py).
report_unconstrained

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 2

set_timing_derate -late 1.0
set_timing_derate -early 1.0
set late_nominal  [path_delay max [lindex $setup 2] [lindex $setup 3]]
set early_nominal [path_delay min [lindex $hold 2] [lindex $hold 3]]
if {$late_nominal <= 0 || $early_nominal <= 0} { error "sta: a worst path has no data-path delay" }
puts "sta: worst setup path [lindex $setup 2] -> [lindex $setup 3],\
 worst hold path [lindex $hold 2] -> [lindex $hold 3]"
puts "sta: derate_late [format %.4f [expr {[lindex $setup 1] / $late_nominal}]]\
 derate_early [format %.4f [expr {[lindex $hold 1] / $early_nominal}]]"
