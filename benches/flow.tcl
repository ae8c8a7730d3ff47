# ==============================================================================
# flow.tcl             controller through the stock OpenROAD flow
# ==============================================================================

set root   [pwd]
set folder [file normalize $::env(SIGNOFF_DIR)]
lappend auto_path [file join $root tcl]
package require flowreport

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        puts stderr "flow: $name is not set to a folder"
        exit 1
    }
}

set work    [file join $folder orfs]
set results [file join $work results sky130hd bw_ctrl base]
set logs    [file join $work logs sky130hd bw_ctrl base]
set make    [list make -C $::env(FLOW_HOME) \
                 DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

# Reads a whole file, or fails the bench
proc slurp {path} {
    if {[catch {open $path} channel]} {
        puts stderr "flow: cannot read $path"
        exit 1
    }
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Flow and reports
# ------------------------------------------------------------------------------

file delete -force $work
if {[catch {exec {*}$make finish >& [file join $folder flow.log]}]} {
    puts stderr "flow: the flow failed, see [file join $folder flow.log]"
    exit 1
}

set ::env(CONTROLLER_SDC)    [file join $root flow bw_ctrl.sdc]
set ::env(CONTROLLER_REPORT) [file join $folder figures.rpt]
close [open $::env(CONTROLLER_REPORT) w]
foreach corner {slow fast typical} {
    set ::env(CONTROLLER_CORNER) $corner
    set log [file join $folder report_$corner.log]
    if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow report.tcl] >& $log}]} {
        puts stderr "flow: the $corner report failed, see $log"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set figures [slurp $::env(CONTROLLER_REPORT)]
set route   [slurp [file join $logs 5_2_route.log]]
if {[catch {
    set setup      [flowreport::worst_slack $figures setup]
    set hold       [flowreport::worst_slack $figures hold]
    set power      [flowreport::power_mw $figures]
    set violations [flowreport::violations $route]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = $violations"
puts "power_mw = [format %.4f $power]"
