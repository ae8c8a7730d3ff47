# ==============================================================================
# flowreport.test      tcltest cases of the flow's report figures
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require flowreport

# A report in the form that flow/report.tcl writes
proc report {setup_slow hold_slow setup_fast hold_fast {power ""}} {
    if {$power eq ""} {
        set power "Total                  9.68e-06   2.46e-06   3.22e-09   1.21e-05 100.0%"
    }
    return [join [list \
        "== setup slow" "worst slack max $setup_slow" \
        "== hold slow"  "worst slack min $hold_slow" \
        "== setup fast" "worst slack max $setup_fast" \
        "== hold fast"  "worst slack min $hold_fast" \
        "== paths slow" "Startpoint: reset_sync\[1\]\$_DFF_PN0_" \
        "== power typical" \
        "Group                  Internal  Switching    Leakage      Total" \
        "                          Power      Power      Power      Power (Watts)" \
        "----------------------------------------------------------------" \
        "Sequential             7.32e-06   4.13e-07   1.50e-09   7.74e-06  64.0%" \
        "----------------------------------------------------------------" \
        $power \
        "                          80.0%      20.0%       0.0%"] \n]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test slack-1.0 {worst setup slack, slow corner worse} -body {
    flowreport::worst_slack [report 180.25 0.41 205.50 0.33] setup
} -result 180.25

test slack-1.1 {worst setup slack, fast corner worse} -body {
    flowreport::worst_slack [report 205.50 0.41 180.25 0.33] setup
} -result 180.25

test slack-1.2 {worst hold slack, fast corner worse} -body {
    flowreport::worst_slack [report 180.25 0.41 205.50 0.33] hold
} -result 0.33

test slack-1.3 {worst hold slack, slow corner worse and negative} -body {
    flowreport::worst_slack [report 180.25 -0.0512 205.50 0.33] hold
} -result -0.0512

test power-1.0 {total power in mW} -body {
    format %.5f [flowreport::power_mw [report 1 1 1 1]]
} -result 0.01210

test violations-1.0 {the last count of the router is taken} -body {
    flowreport::violations [join [list \
        "\[INFO DRT-0195\] Start 0th optimization iteration." \
        "\[INFO DRT-0199\]   Number of violations = 14." \
        "\[INFO DRT-0195\] Start 1st optimization iteration." \
        "\[INFO DRT-0199\]   Number of violations = 3." \
        "\[INFO DRT-0195\] Start 2nd optimization iteration." \
        "\[INFO DRT-0199\]   Number of violations = 0." \
        "\[INFO DRT-0198\] Complete detail routing."] \n]
} -result 0

test violations-1.1 {violations left at the end are counted} -body {
    flowreport::violations [join [list \
        "\[INFO DRT-0199\]   Number of violations = 0." \
        "\[INFO DRT-0199\]   Number of violations = 2." \
        "\[INFO DRT-0198\] Complete detail routing."] \n]
} -result 2

# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

test missing-1.0 {a report without the fast corner fails} -body {
    flowreport::worst_slack "== setup slow\nworst slack max 180.25\n" setup
} -returnCodes error -match glob -result {*no section 'setup fast'*}

test missing-1.1 {an empty report fails} -body {
    flowreport::worst_slack "" hold
} -returnCodes error -match glob -result {*no section*}

test missing-1.2 {a report without power fails} -body {
    flowreport::power_mw "== setup slow\nworst slack max 180.25\n"
} -returnCodes error -match glob -result {*no section 'power typical'*}

test missing-1.3 {a routing log without a count fails} -body {
    flowreport::violations "\[INFO DRT-0198\] Complete detail routing."
} -returnCodes error -match glob -result {*no count*}

test missing-1.4 {a routing log cut short fails} -body {
    flowreport::violations "\[INFO DRT-0199\]   Number of violations = 0."
} -returnCodes error -match glob -result {*does not complete*}

test garbled-1.0 {a slack that is not a number fails} -body {
    flowreport::worst_slack [report 180.25 0.41 INF 0.33] setup
} -returnCodes error -match glob -result {*no single worst slack*}

test garbled-1.1 {a slack with text after it fails} -body {
    flowreport::worst_slack [report 180.25 "0.41 ns?" 205.5 0.33] hold
} -returnCodes error -match glob -result {*no single worst slack*}

test garbled-1.2 {a section given twice fails} -body {
    flowreport::worst_slack "[report 1 1 1 1]\n== hold fast\nworst slack min 0.2\n" hold
} -returnCodes error -match glob -result {*appears twice*}

test garbled-1.3 {a Total row that does not add up fails} -body {
    flowreport::power_mw [report 1 1 1 1 \
        "Total                  9.68e-06   2.46e-06   3.22e-09   1.21e-04 100.0%"]
} -returnCodes error -match glob -result {*does not add up*}

test garbled-1.4 {a Total row with a missing column fails} -body {
    flowreport::power_mw [report 1 1 1 1 \
        "Total                  9.68e-06   2.46e-06   1.21e-05 100.0%"]
} -returnCodes error -match glob -result {*no single Total row*}

cleanupTests
