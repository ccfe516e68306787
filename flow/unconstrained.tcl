# flow/unconstrained.tcl: what no check of the timing times, as one block of a report. Sourced by
# flow/sta.tcl (the routed logic, the flow bench) and flow/constraints.tcl (the synthesised
# netlist, the constraints bench), so that both print the same block from the same command.
#
# report_unconstrained prints OpenSTA's check_setup -verbose for inputs with no input delay,
# outputs with no output delay and endpoints that no constrained path reaches, between two lines:
#   sta: unconstrained begin
#   <a `Warning: There are N ...` line and N indented names for each kind found; nothing when
#    every input, output and endpoint is timed>
#   sta: unconstrained end
# An input with no input delay starts only unclocked paths, so the registers that it reaches look
# timed by their other paths and no slack shows it; check_setup names it. benches/flow.py's
# parse_unconstrained reads the block (both benches).

proc report_unconstrained {} {
  sta::redirect_string_begin
  check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints
  set unchecked [string trimright [sta::redirect_string_end] "\n"]
  puts "sta: unconstrained begin"
  if {$unchecked ne ""} { puts $unchecked }
  puts "sta: unconstrained end"
}
