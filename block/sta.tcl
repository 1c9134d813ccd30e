# ----------------------------------------------------------------------------
#  sta.tcl    one corner's timing of the routed crc8_rm
# ----------------------------------------------------------------------------
# block/timing.py sets the STA_ variables and parses the "sta: NAME VALUE"
# lines. The report is written only after every step has passed.

set top crc8_rm
set digits 5

proc fail {message} {
  puts stderr "sta: error: $message"
  exit 1
}

foreach name {STA_CORNER STA_LIB STA_NETLIST STA_SDC STA_SPEF STA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
foreach name {STA_LIB STA_NETLIST STA_SDC STA_SPEF} {
  if {![file readable $::env($name)]} {
    fail "$name: $::env($name) can't be read"
  }
}

set lines {}
proc emit {args} {
  global lines
  lappend lines "sta: [join $args { }]"
}

proc captured {script} {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $script} result]
  set text [sta::redirect_string_end]
  if {$status} {
    fail "$result\n$text"
  }
  return $text
}

proc ns {value} {
  global digits
  return [format "%.${digits}f" $value]
}

# ============================================================================
#  Design and parasitics
# ============================================================================

if {[catch {
  read_liberty $::env(STA_LIB)
  read_verilog $::env(STA_NETLIST)
  link_design $top
  read_sdc $::env(STA_SDC)
  read_spef $::env(STA_SPEF)
} message]} {
  fail $message
}

# The SDC leaves the clock ideal for the unrouted netlist. The clock net is
# routed without a tree, so its extracted delay must count.
set_propagated_clock [all_clocks]

emit corner $::env(STA_CORNER)
emit liberty [file tail $::env(STA_LIB)]
emit unit time [sta::unit_scale_abbreviation time][sta::unit_suffix time]
emit unit capacitance [sta::unit_scale_abbreviation capacitance][sta::unit_suffix capacitance]

set clocks [all_clocks]
if {[llength $clocks] != 1} {
  fail "expected one clock, the SDC defines [llength $clocks]"
}
set clock [lindex $clocks 0]
emit clock [get_name $clock] period [ns [get_property $clock period]]

# Power ports and the unused Q_N outputs have no routed net. Any other
# driver without parasitics means the SPEF does not match the netlist.
set annotation [captured {report_parasitic_annotation -report_unannotated}]
set unannotated 0
foreach line [split $annotation \n] {
  if {![regexp {^\s+(\S+)$} $line -> name]} {
    continue
  }
  if {$name in {VDD VDDH VSS}} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {$pin ne ""} {
    # an open pin's net is the string NULL
    set net [$pin net]
    if {$net eq "NULL" || ([llength [get_pins -quiet -of_objects $net]] == 1
                           && [llength [get_ports -quiet -of_objects $net]] == 0)} {
      continue
    }
  }
  puts stderr "sta: driver $name has no parasitics"
  incr unannotated
}
if {$unannotated > 0} {
  fail "$unannotated driven nets are missing from $::env(STA_SPEF)"
}
emit parasitics annotated

# ============================================================================
#  Worst slacks
# ============================================================================

# A path end lives only until the next search or slack query, so each one
# is read out at once and the critical path is found again by its endpoint.

# one path end per path group (clk, asynchronous), each group's worst
foreach {delay label} {max setup min hold} {
  set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
  if {[llength $ends] == 0} {
    fail "no $label path was found"
  }
  if {$delay eq "max"} {
    set endpoint [get_full_name [get_property [lindex $ends 0] endpoint]]
    set critical_slack [get_property [lindex $ends 0] slack]
  }
  foreach end $ends {
    emit ${label}_end [string map {" " _} [sta::PathEnd_check_role $end]] \
      [get_full_name [get_property $end endpoint]] [ns [get_property $end slack]]
  }
  # worst_slack_cmd answers in seconds
  emit worst_${label}_ns [ns [sta::time_sta_ui [sta::worst_slack_cmd $delay]]]
}

# register to register, the worst path to every register data pin
set ends [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
            -path_delay max -sort_by_slack -group_path_count 1000 -endpoint_path_count 1]
if {[llength $ends] == 0} {
  fail "no register-to-register path was found"
}
set worst ""
foreach end $ends {
  set slack [get_property $end slack]
  emit register_to_register_end [get_full_name [get_property $end startpoint]] \
    [get_full_name [get_property $end endpoint]] [ns $slack]
  if {$worst eq "" || $slack < $worst} {
    set worst $slack
  }
}
emit worst_register_to_register_setup_ns [ns $worst]

# ============================================================================
#  Critical path
# ============================================================================

emit critical_endpoint $endpoint [ns $critical_slack]
set path_report [captured {
  report_checks -path_delay max -to $endpoint -format full_clock_expanded \
    -fields {input_pin slew cap} -digits $digits
}]
if {![regexp {slack \((MET|VIOLATED)\)} $path_report]} {
  fail "the critical path report holds no slack line"
}

# Delay calculation of each cell arc on the path. With SPEF the arc's load
# is the effective capacitance, not the net's total shown by report_checks.
set ends [find_timing_paths -path_delay max -to $endpoint -group_path_count 1]
if {[llength $ends] != 1 || abs([get_property [lindex $ends 0] slack] - $critical_slack) > 1e-6} {
  fail "the critical path to $endpoint was not found again"
}
set points [get_property [lindex $ends 0] points]
for {set index 1} {$index < [llength $points]} {incr index} {
  set from [get_property [lindex $points [expr {$index - 1}]] pin]
  set to   [get_property [lindex $points $index] pin]
  if {[get_full_name [$from instance]] ne [get_full_name [$to instance]]
      || [get_property $from direction] ne "input"} {
    continue
  }
  set instance [get_full_name [$to instance]]
  set text [captured {
    report_dcalc -from [get_full_name $from] -to [get_full_name $to] -max -digits $digits
  }]
  set edges ""
  set effective_load ""
  set found 0
  foreach line [split $text \n] {
    if {[regexp {^\S+ ([\^v]) -> \S+ ([\^v])$} $line -> in_edge out_edge]} {
      set edges "$in_edge $out_edge"
      set effective_load ""
    } elseif {[regexp {Ceff=(\S+)} $line -> value]} {
      set effective_load $value
    } elseif {[regexp {^Delay = (\S+)} $line -> delay]} {
      if {$edges eq "" || $effective_load eq ""} {
        fail "report_dcalc of $instance gave a delay without its edges or Ceff"
      }
      emit delay_calculation $instance [get_name [$from port]] [get_name [$to port]] $edges \
        effective_load $effective_load delay $delay
      incr found
    }
  }
  if {$found == 0} {
    fail "report_dcalc gave no delay for $instance"
  }
}

# ============================================================================
#  Report
# ============================================================================

set handle [open $::env(STA_REPORT) w]
puts $handle [join $lines \n]
puts $handle "sta: critical_path begin"
puts $handle [string trimright $path_report]
puts $handle "sta: critical_path end"
puts $handle "sta: done"
close $handle
puts "sta: $::env(STA_CORNER) written to $::env(STA_REPORT)"
