# ----------------------------------------------------------------------------
# corner_report.tcl  slack and size of the routed logic, one corner
# ----------------------------------------------------------------------------
# Run as: openroad -exit -no_init corner_report.tcl, with FLOW_ODB,
# FLOW_SPEF, FLOW_SDC, CORNER and CORNER_LIBS set by the flow bench.

# Design at one corner
foreach lib $::env(CORNER_LIBS) {
    read_liberty $lib
}
read_db   $::env(FLOW_ODB)
read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Slack
puts "corner = $::env(CORNER)"
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# Size
set block  [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set die    [$block getDieArea]
set core   [$block getCoreArea]
puts [format "die_width_um = %.3f" [expr {[$die dx] / $micron}]]
puts [format "die_height_um = %.3f" [expr {[$die dy] / $micron}]]
puts [format "core_area_um2 = %.1f" [expr {[$core dx] * [$core dy] / $micron / $micron}]]

# Fill cells carry no logic and are not counted.
set cells 0
foreach instance [$block getInsts] {
    if {![[$instance getMaster] isFiller]} {
        incr cells
    }
}
puts "cell_count = $cells"
