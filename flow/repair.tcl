if {[info commands stock_repair_timing_helper] eq ""} {
  rename repair_timing_helper stock_repair_timing_helper
  proc repair_timing_helper {args} {
    stock_repair_timing_helper -max_iterations $::env(SAPSYN_REPAIR_ITERATIONS) {*}$args
  }
}

# antenna margin at global routing
if {[info commands stock_repair_antennas] eq ""} {
  rename repair_antennas stock_repair_antennas
  proc repair_antennas {args} {
    stock_repair_antennas -ratio_margin $::env(SAPSYN_ANTENNA_MARGIN) {*}$args
  }
}
