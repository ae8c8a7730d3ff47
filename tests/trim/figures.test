# ==============================================================================
# figures.test         tcltest cases of the trim bench's figures
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches trim.tcl]

# A trim.log as ngspice writes it, from toggle voltages in volts
proc log {toggles} {
    set text "found_code = 17\n"
    foreach {name value} $toggles {
        append text "toggle_$name = $value\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# Codes 0 and 31 toggle at -5.58 and +5.58 mV, a step of 0.36 mV, and the
# carry from 15 to 16 is 0.378 mV wide, 0.05 of a step over.
set even {found 0.00012 16 0.000198 31 0.00558 0 -0.00558 15 -0.00018}

test step-1.0 {step and half span from codes 0 and 31} -body {
    set figures [figures [log $even]]
    list [dict get $figures step_mv] [dict get $figures range_mv]
} -result {0.3600 5.5800}

test carry-1.0 {a carry wider than a step is positive} -body {
    dict get [figures [log $even]] carry_dnl
} -result {0.0500}

test carry-1.1 {a carry narrower than a step is negative} -body {
    dict get [figures [log {found 0.00012 16 0.000162 31 0.00558 0 -0.00558 15 -0.00018}]] carry_dnl
} -result {-0.0500}

test residual-1.0 {the residual is the size of the found code's toggle} -body {
    dict get [figures [log {found -0.00021 16 0.000198 31 0.00558 0 -0.00558 15 -0.00018}]] residual_mv
} -result {0.2100}

test sign-1.0 {codes that toggle in the wrong order give a negative step} -body {
    dict get [figures [log {found 0.00012 16 0.000198 31 -0.00558 0 0.00558 15 -0.00018}]] step_mv
} -result {-0.3600}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test missing-1.0 {a log without code 15 fails} -body {
    figures [log {found 0.00012 16 0.000198 31 0.00558 0 -0.00558}]
} -returnCodes error -result {no 'toggle_15 = number' in trim.log}

test garbled-1.0 {a toggle that is not a number fails} -body {
    figures [log {found 0.00012 16 0.000198 31 0.00558 0 -0.00558 15 failed}]
} -returnCodes error -result {no 'toggle_15 = number' in trim.log}

test flat-1.0 {codes 0 and 31 at one voltage fail} -body {
    figures [log {found 0.00012 16 0.000198 31 0.001 0 0.001 15 -0.00018}]
} -returnCodes error -result {codes 0 and 31 toggle at the same voltage}

cleanupTests
