if {[info commands stock_repair_timing_helper] eq ""} {
  rename repair_timing_helper stock_repair_timing_helper
  proc repair_timing_helper {args} {
    stock_repair_timing_helper -max_iterations $::env(SAPSYN_REPAIR_ITERATIONS) {*}$args
  }
}
