# the global router's estimate can credit a sink's met1 to the driver's diffusion, so a violation can
# still appear after detailed routing: diodes then go in and the routed layout is routed again, with
# a fresh pin access for the diodes
if {[check_antennas] > 0} {
  repair_antennas -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log \
    -droute_end_iter $::env(DETAILED_ROUTE_END_ITERATION) -verbose 1
}
