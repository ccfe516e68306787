# flow/constraints.tcl: the constraints as the flow is given them, checked on the flow's own
# synthesised netlist at one of the kit's corners (OpenSTA inside OpenROAD; flow/run.sh
# --constraints runs it once for slow and once for fast, with only that corner's Liberty loaded).
# No placement, no routing: check_setup's result depends on the SDC and on the netlist's ports
# and registers, which placement, the clock tree and the repairs leave as they are (they add
# buffers, tie cells and clock buffers, no port and no register).
#
# Environment: SYNTH_RESULTS (the stock flow's results folder after its synth target:
# 1_synth.odb), STA_CORNER (slow or fast, a name for the report), STA_LIBS (that corner's Liberty
# files), STA_SDC (the constraints: flow/constraint.sdc as committed, not the flow's copy).
# Prints:
#   sta: corner <name>
#   sta: netlist instances <N> registers <N> inputs <N> outputs <N>
#   sta: unconstrained begin ... sta: unconstrained end   (flow/unconstrained.tcl)
# The netlist line lets benches/constraints.py refuse an empty or unread netlist, on which
# check_setup would name nothing.

source [file join [file dirname [file normalize [info script]]] unconstrained.tcl]

set results $::env(SYNTH_RESULTS)
set corner  $::env(STA_CORNER)

foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_db  $results/1_synth.odb
read_sdc $::env(STA_SDC)

puts "sta: corner $corner"
puts "sta: netlist instances [llength [get_cells *]] registers [llength [all_registers]]\
 inputs [llength [all_inputs]] outputs [llength [all_outputs]]"
report_unconstrained
