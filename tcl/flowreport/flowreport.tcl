# ==============================================================================
# flowreport.tcl       figures from the controller's flow reports
# ==============================================================================

package provide flowreport 1.0

namespace eval flowreport {
    namespace export sections worst_slack power_mw violations
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# Report text split at "== TITLE" lines into a dict of title and body
proc flowreport::sections {text} {
    set result [dict create]
    set title ""
    foreach line [split $text \n] {
        if {[regexp {^== (.+?)\s*$} $line -> title]} {
            if {[dict exists $result $title]} {
                error "flowreport: section '$title' appears twice"
            }
            dict set result $title ""
        } elseif {$title ne ""} {
            dict append result $title "$line\n"
        }
    }
    return $result
}

# Worst slack in ns of one check (setup or hold) over the slow and fast corners
proc flowreport::worst_slack {text check} {
    variable number
    set found [sections $text]
    set worst ""
    foreach corner {slow fast} {
        set title "$check $corner"
        if {![dict exists $found $title]} {
            error "flowreport: no section '$title'"
        }
        set body [dict get $found $title]
        set matches [regexp -all -inline -line "^worst slack (?:max|min) ($number)\\s*\$" $body]
        if {[llength $matches] != 2} {
            error "flowreport: section '$title' holds no single worst slack: [string trim $body]"
        }
        set slack [lindex $matches 1]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Total power in mW from report_power's Total row
proc flowreport::power_mw {text} {
    variable number
    set found [sections $text]
    if {![dict exists $found "power typical"]} {
        error "flowreport: no section 'power typical'"
    }
    set body [dict get $found "power typical"]
    set pattern "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\\s*\$"
    set matches [regexp -all -inline -line $pattern $body]
    if {[llength $matches] != 5} {
        error "flowreport: no single Total row in the power report: [string trim $body]"
    }
    lassign $matches -> internal switching leakage total
    if {abs($internal + $switching + $leakage - $total) > 0.01 * abs($total)} {
        error "flowreport: the Total row does not add up: [lindex $matches 0]"
    }
    return [expr {$total * 1e3}]
}

# Routing violations left by the last iteration of the detailed router
proc flowreport::violations {log} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "flowreport: the routing log holds no count of violations"
    }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $log]} {
        error "flowreport: the routing log does not complete the detailed routing"
    }
    return [lindex $counts end]
}
