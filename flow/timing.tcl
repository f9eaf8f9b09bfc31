# ============================================================================
# timing.tcl
# OpenSTA timing of the routed cal_sar at one corner
# ============================================================================

# The corner comes from the environment, one corner to a session:
# TIMING_CORNER (name), TIMING_LIBERTY, TIMING_RULES (OpenRCX rules),
# TIMING_ODB, TIMING_SDC and TIMING_OUT (report folder).
foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_RULES TIMING_ODB TIMING_SDC TIMING_OUT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set corner $::env(TIMING_CORNER)
set out    $::env(TIMING_OUT)

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------
read_db      $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $out/$corner.spef
read_spef  $out/$corner.spef

# ----------------------------------------------------------------------------
# Constraints as read
# ----------------------------------------------------------------------------
# An unconstrained endpoint, an unclocked register, a missing port delay or
# a loop would drop out of the slack, so any of them counts.
set clean [check_setup -verbose > $out/$corner.check_setup]
set unclean [expr {$clean ? 0 : 1}]

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
if {![string is double -strict $setup] || ![string is double -strict $hold] ||
    abs($setup) > 1e20 || abs($hold) > 1e20} {
    puts stderr "timing: no slack at $corner (setup $setup, hold $hold)"
    exit 1
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# A signal net with two or more pins and no wire is unrouted.
set antenna  [check_antennas -report_file $out/$corner.antenna.rpt]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts stderr "timing: net [$net getName] is unrouted"
        incr unrouted
    }
}
if {![string is integer -strict $antenna]} {
    puts stderr "timing: check_antennas gave no count ($antenna)"
    exit 1
}

puts [format "setup_slack_%s_ns = %.3f" $corner [expr {$setup}]]
puts [format "hold_slack_%s_ns = %.3f" $corner [expr {$hold}]]
puts "unclean_constraints_${corner} = $unclean"
puts "antenna_violations_${corner} = $antenna"
puts "unrouted_nets_${corner} = $unrouted"
exit 0
