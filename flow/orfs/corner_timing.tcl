# DESIGN
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)
read_spef $::env(ROUTED_SPEF)

# CONSTRAINTS
# The SDC measures port budgets from the built tree once this is set.
set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the SPEF again, because a load set after it is timed wrongly until
# the parasitics are read again.
read_spef $::env(ROUTED_SPEF)

# PARASITICS
# Only drivers that reach no load may lack parasitics (CTS dummy loads and
# unused adder outputs).
report_parasitic_annotation -report_unannotated > $::env(ANNOTATION_REPORT)
set report [open $::env(ANNOTATION_REPORT)]
set unannotated {}
foreach line [split [read $report] "\n"] {
  if {![regexp {^\s+(\S+)\s*$} $line -> name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
    lappend unannotated $name
  }
}
close $report
if {[llength $unannotated]} {
  error "loaded nets without parasitics: [join $unannotated {, }]"
}

# CONSTRAINT COVERAGE
# comp_clk is the forwarded comparator clock, a generated clock on its own
# port, so it is the one endpoint that has no output delay.
check_setup -verbose > $::env(CHECK_SETUP_REPORT)
set report [open $::env(CHECK_SETUP_REPORT)]
set allowed {"output port missing set_output_delay" "unconstrained endpoint"}
set heading ""
set uncovered {}
foreach line [split [read $report] "\n"] {
  if {[regexp {^Warning: (.*)$} $line -> heading]} {
    set known 0
    foreach phrase $allowed {
      if {[string first $phrase $heading] >= 0} { set known 1 }
    }
    if {!$known} { lappend uncovered $heading }
  } elseif {[regexp {^\s+(\S+)\s*$} $line -> object] && $object ne "comp_clk"} {
    lappend uncovered "$object ($heading)"
  } elseif {[string trim $line] ne "" && ![regexp {^\s+\S+\s*$} $line]} {
    lappend uncovered $line
  }
}
close $report
if {[llength $uncovered]} {
  error "check_setup lists [join $uncovered {, }]"
}

# REGISTERS
set registers [llength [all_registers -edge_triggered]]
set clocked [llength [all_registers -edge_triggered -clock [get_clocks clk]]]
if {$registers == 0 || $clocked != $registers} {
  error "$clocked of $registers registers are clocked by clk"
}

# WORST SLACK OF EACH PATH GROUP
set found 0
foreach group [sta::path_group_names] {
  if {$group eq "unconstrained"} continue
  foreach {delay check} {max setup min hold} {
    foreach path_end [find_timing_paths -path_group [list $group] -path_delay $delay -group_path_count 1] {
      set slack [sta::time_sta_ui [$path_end slack]]
      set endpoint [get_full_name [$path_end pin]]
      puts [format "group_slack %s %s %s %.4f %s" [string map {" " _} $group] $check [$path_end check_role] $slack $endpoint]
      incr found
    }
  }
}
if {$found == 0} {
  error "no constrained path found"
}

# ELECTRICAL RULES
# The fanout count is left out, because it crashes OpenSTA where neither the
# Liberty nor the SDC sets a fanout limit.
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
puts "electrical_violations $electrical"

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

# INPUT WINDOW
# Setup and hold of EN and RST_N at the CLK pin, which the ports table states.
# The port budgets above are replaced, so this comes last.
set period [get_property [get_clocks clk] period]
set_input_delay 0.0 -clock clk [get_ports {en rst_n}]
foreach port {en rst_n} {
  foreach {delay name} {max setup min hold} {
    set least ""
    foreach path_end [find_timing_paths -from [get_ports $port] -path_delay $delay -group_path_count 1] {
      set slack [sta::time_sta_ui [$path_end slack]]
      if {$least eq "" || $slack < $least} { set least $slack }
    }
    if {$least eq ""} {
      error "no $name path from $port"
    }
    set need [expr {$name eq "setup" ? $period - $least : -$least}]
    puts [format "input_window %s %s %.4f" $port $name $need]
  }
}
