# ==============================================================================
# twoport.test         tcltest cases of the two-port package
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. .. tests cases]]
source [file join $here twoport.tcl]

# Relative tolerance of 1e-3 unless the expected value says otherwise
proc close_to {expected actual} {
    foreach e $expected a $actual {
        if {![string is double -strict $a]} {
            return 0
        }
        if {abs($a - $e) > 1e-3*max(abs($e), 1e-9)} {
            return 0
        }
    }
    return 1
}
customMatch close close_to

proc figures {name} {
    global cases
    set data [twoport::read_touchstone [file join $cases $name]]
    lassign [lindex [dict get $data points] 0] f s11 s21 s12 s22
    list [twoport::rollett_k $s11 $s12 $s21 $s22] \
        [twoport::cabs [twoport::delta $s11 $s12 $s21 $s22]] \
        [twoport::msg_db $s12 $s21]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test symmetric-1.0 {S11 = S22 = 0, S12 = S21 = 0.5} -body {
    lrange [figures symmetric_half.s2p] 0 1
} -match close -result {2.125 0.25}

test symmetric-1.1 {MAG equals MSG times k - sqrt(k^2 - 1)} -body {
    twoport::mag_db {0 0} {0.5 0} {0.5 0} {0 0}
} -match close -result [expr {10*log10(2.125 - sqrt(2.125**2 - 1))}]

test real-2.0 {real S11 = S22 = 0.5, S12 = 0.1, S21 = 4} -body {
    figures real_gain4.s2p
} -match close -result {0.653125 0.15 16.0206}

test real-2.1 {MAG is refused where k < 1} -body {
    twoport::mag_db {0.5 0} {0.1 0} {4 0} {0.5 0}
} -returnCodes error -match glob -result {*MAG is defined only where k > 1*}

test real-2.2 {an open source is unstable, so no series resistor helps} -body {
    twoport::rmin_series {0.5 0} {0.1 0} {4 0} {0.5 0} 50
} -result Inf

test notes-3.0 {800 MHz example of the lecture notes, k and |Delta| as printed} -body {
    lrange [figures notes_800mhz.s2p] 0 1
} -match close -result {0.547 0.504}

test notes-3.1 {800 MHz example, 9 ohm series input resistor is tangent} -body {
    set data [twoport::read_touchstone [file join $cases notes_800mhz.s2p]]
    lassign [lindex [dict get $data points] 0] f s11 s21 s12 s22
    expr {abs([twoport::rmin_series $s11 $s12 $s21 $s22 50] - 9.0) < 1.0}
} -result 1

# ------------------------------------------------------------------------------
# Stability circles and series resistance
# ------------------------------------------------------------------------------

test circle-4.0 {source circle of S11 = -0.9, S12 S21 = 0.5, S22 = 0} -body {
    lassign [twoport::source_circle {-0.9 0} {0.5 0} {1 0} {0 0}] center radius
    list {*}$center $radius
} -match close -result [list [expr {-0.9/0.56}] 0.0 [expr {0.5/0.56}]]

test circle-4.1 {load circle is the source circle with the ports swapped} -body {
    lassign [twoport::load_circle {0 0} {1 0} {0.5 0} {-0.9 0}] center radius
    list {*}$center $radius
} -match close -result [list [expr {-0.9/0.56}] 0.0 [expr {0.5/0.56}]]

test rmin-4.2 {tangent constant-resistance circle, from a dB file} -body {
    set data [twoport::read_touchstone [file join $cases tangent_8r33.s2p]]
    lassign [lindex [dict get $data points] 0] f s11 s21 s12 s22
    twoport::rmin_series $s11 $s12 $s21 $s22 [dict get $data z0]
} -match close -result [expr {50.0/6.0}]

test rmin-4.3 {a drawn 5 ohm resistor leaves 50/6 - 5 ohm to find} -body {
    lassign [twoport::embed_series {-0.9 0} {0.5 0} {1 0} {0 0} 5 50] a b c d
    twoport::rmin_series $a $b $c $d 50
} -match close -result [expr {50.0/6.0 - 5.0}]

test rmin-4.4 {de-embedding undoes embedding} -body {
    lassign [twoport::embed_series {-0.9 0.1} {0.5 0.2} {1 -0.3} {0.1 0} 25 50] a b c d
    concat {*}[twoport::deembed_series $a $b $c $d 25 50]
} -match close -result {-0.9 0.1 0.5 0.2 1 -0.3 0.1 0}

test rmin-4.5 {a series resistor in front reflects as (R - 50)/(R + 50) with a matched load} -body {
    concat {*}[lindex [twoport::embed_series {0 0} {1 0} {1 0} {0 0} 30 50] 0]
} -match close -result [list [expr {30.0/130.0}] 0.0]

test rmin-4.6 {an unconditionally stable two-port needs no resistor} -body {
    twoport::rmin_series {0 0} {0.5 0} {0.5 0} {0 0} 50
} -result 0.0

# ------------------------------------------------------------------------------
# Sweeps, worst point in either order
# ------------------------------------------------------------------------------

test sweep-5.0 {k_min and its frequency, worst point first} -body {
    set result [twoport::sweep [twoport::read_touchstone [file join $cases worst_first.s2p]] 915e6 0.0]
    dict with result {list $k_min $k_min_hz $delta_max}
} -match close -result {0.653125 100e6 0.25}

test sweep-5.1 {k_min and its frequency, worst point last} -body {
    set result [twoport::sweep [twoport::read_touchstone [file join $cases worst_last.s2p]] 915e6 0.0]
    dict with result {list $k_min $k_min_hz $delta_max}
} -match close -result {0.653125 300e6 0.25}

test sweep-5.2 {MSG is taken at the point nearest the frequency asked} -body {
    set result [twoport::sweep [twoport::read_touchstone [file join $cases worst_last.s2p]] 290e6 0.0]
    dict get $result msg_db
} -match close -result 16.0206

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test bad-6.0 {a garbled Touchstone file fails} -body {
    twoport::read_touchstone [file join $cases garbled.s2p]
} -returnCodes error -match glob -result {*garbled.s2p:3: 'x.y' is not a number}

test bad-6.1 {a record short of one number fails} -body {
    twoport::read_touchstone [file join $cases short_record.s2p]
} -returnCodes error -match glob -result {*not a 2-port file*}

test bad-6.2 {an empty file fails} -body {
    twoport::read_touchstone [file join $cases empty.s2p]
} -returnCodes error -match glob -result {*no option line*}

test bad-6.3 {a missing file fails} -body {
    twoport::read_touchstone [file join $cases no_such_file.s2p]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
