# Routed timing at one corner

# Inputs
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_REPORTS TIMING_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
set corner $::env(TIMING_CORNER)
set reports $::env(TIMING_REPORTS)

# Design and parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Annotation and constraint checks
# A net without parasitics or an unconstrained endpoint would time optimistically, so either stops the run.
report_parasitic_annotation -report_unannotated > $reports/${corner}_annotation.rpt
check_setup -verbose > $reports/${corner}_check_setup.rpt
set file [open $reports/${corner}_annotation.rpt]
set annotation [read $file]
close $file

# Unannotated drivers
# The clock tree's dummy loads (clkload) leave their outputs open. A pin with no net has no wire to
# annotate and drives no path, so it is listed and left out; any other driver stops the run.
set block [ord::get_db_block]
set section ""
set listed 0
set open_pins {}
set missing {}
foreach line [split $annotation "\n"] {
  if { [regexp {^Found (\d+) unannotated drivers} $line -> unannotated_count] } {
    set section full
  } elseif { [regexp {^Found (\d+) partially unannotated drivers} $line -> partial_count] } {
    set section partial
  } elseif { [string trim $line] ne "" } {
    set pin [string trim $line]
    if { $section eq "full" } {
      incr listed
      set iterm [$block findITerm $pin]
      if { $iterm ne "NULL" && [$iterm getNet] eq "NULL" } {
        lappend open_pins $pin
      } else {
        lappend missing $pin
      }
    } else {
      lappend missing $pin
    }
  }
}
if { ![info exists unannotated_count] || ![info exists partial_count] || $listed != $unannotated_count
     || $partial_count != 0 || [llength $missing] > 0 } {
  puts stderr "timing: $corner corner has nets without parasitics:\n$annotation"
  exit 1
}
if { [llength $open_pins] > 0 } {
  puts "timing: $corner corner, [llength $open_pins] open outputs left out of the annotation check: $open_pins"
}
if { [file size $reports/${corner}_check_setup.rpt] > 0 } {
  puts stderr "timing: $corner corner constraints are incomplete, see ${corner}_check_setup.rpt"
  exit 1
}

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Reports
puts "timing: $corner corner, setup and hold"
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 4 \
  > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 4 \
  > $reports/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/${corner}_electrical.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
