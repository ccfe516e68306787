# flow/final_report_end.tcl: the end of the stock flow's final report step (config.mk's
# POST_FINAL_REPORT_TCL, which the step sources after it has written 6_final.odb, .def, .v and the
# extracted 6_final.spef and printed its metrics).
#
# What the step would do next is draw the GUI's images of the layout (final_*.webp.png and the
# clock tree's, scripts/save_images.tcl of the stock flow), which no bench and no script of this
# project reads (the flow bench reads 6_final.odb, .sdc, .spef and 5_2_route.json; make
# logic-power reads 6_final.v, .sdc, .spef; make plot-layout draws 6_final.gds, which the flow's
# GDS step writes after this one). So the step ends here, with exit code 0.
puts "flow/final_report_end.tcl: the final report step ends before the layout images"
exit 0
