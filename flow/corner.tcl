# ------------------------------------------------------------------
# corner.tcl  routed sequencer timing at one corner
# ------------------------------------------------------------------

# ---------------------------------------------------------------- design
foreach name {SEQ_LIB SEQ_ODB SEQ_SPEF SEQ_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "corner.tcl: $name is unset or unreadable"
        exit 1
    }
}

read_liberty $::env(SEQ_LIB)
read_db      $::env(SEQ_ODB)
read_spef    $::env(SEQ_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# ---------------------------------------------------------------- paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# ---------------------------------------------------------------- limits
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# ---------------------------------------------------------------- worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
