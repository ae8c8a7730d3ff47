# ==============================================================================
# report.tcl           slacks or power of the routed controller
# ==============================================================================

# Run by `make run` of the stock flow, so its variables are set. Each run
# loads one corner's Liberty (CONTROLLER_CORNER slow, fast or typical) and
# appends its reports to CONTROLLER_REPORT, each under "== CHECK CORNER".

set corner $::env(CONTROLLER_CORNER)
set report $::env(CONTROLLER_REPORT)

proc section {title} {
    set channel [open $::report a]
    puts $channel "== $title"
    close $channel
}

# ------------------------------------------------------------------------------
# Design and views
# ------------------------------------------------------------------------------

if {$corner eq "typical"} {
    set libraries $::env(LIB_FILES)
} else {
    set libraries $::env([string toupper $corner]_LIB_FILES)
}
foreach library $libraries {
    read_liberty $library
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Timing at the slow and fast corners
# ------------------------------------------------------------------------------

if {$corner ne "typical"} {
    section "setup $corner"
    report_worst_slack -max -digits 4 >> $report
    section "hold $corner"
    report_worst_slack -min -digits 4 >> $report
    section "paths $corner"
    report_checks -path_delay min_max -format full_clock_expanded >> $report
    exit
}

# ------------------------------------------------------------------------------
# Power at 4 MHz
# ------------------------------------------------------------------------------

# Every input but the clock makes 0.1 transitions a clock period.
create_clock -name clk -period 250.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1

section "power typical"
report_power >> $report
