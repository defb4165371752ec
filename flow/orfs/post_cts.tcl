set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after post-CTS repair: $message"
}
check_placement -verbose
