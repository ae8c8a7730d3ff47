# ==============================================================================
# envelope.test        tcltest cases of the envelope model's measurements
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl envelope envelope.tcl]

proc close_to {expected actual} {
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-4*max(abs($e), 1e-12)} {
            return 0
        }
    }
    return 1
}
customMatch close close_to

# Decisions: n0 lows, n1 highs, n2 lows, n3 highs, the rest low to 57
proc pattern {n0 n1 n2 n3} {
    set samples [concat [lrepeat $n0 0] [lrepeat $n1 1] [lrepeat $n2 0] [lrepeat $n3 1]]
    concat $samples [lrepeat [expr {57 - [llength $samples]}] 0]
}

# ------------------------------------------------------------------------------
# Detector law
# ------------------------------------------------------------------------------

test ln_i0-1.0 {I0 of 1 and of 5 from tables, both polynomials} -body {
    list [envelope::ln_i0 1.0] [envelope::ln_i0 5.0]
} -match close -result [list [expr {log(1.266066)}] [expr {log(27.23987)}]]

test law-1.0 {square law for a small carrier: a^2/(4 n U_T)} -body {
    envelope::law 0.04 0.002
} -match close -result [expr {0.002**2/(4*0.04)*(1 - 0.002**2/(16*0.04**2))}]

test fit_law-1.0 {n U_T and load recovered from two levels} -body {
    set e1 [expr {0.6*[envelope::law 0.038 0.028]}]
    set e2 [expr {0.6*[envelope::law 0.038 0.089]}]
    envelope::fit_law 0.028 $e1 0.089 $e2
} -match close -result {0.038 0.6}

test fit_law-1.1 {the levels may come in either order} -body {
    set e1 [expr {0.5*[envelope::law 0.025 0.010]}]
    set e2 [expr {0.5*[envelope::law 0.025 0.060]}]
    envelope::fit_law 0.060 $e2 0.010 $e1
} -match close -result {0.025 0.5}

# Series sum of I0 gives 4.9927 mV and 40.716 mV, so a square law through
# the first overestimates the second by 1.861 dB
test fit_law-1.2 {the law at two levels against a series sum of I0} -body {
    set e1 [envelope::law 0.038 0.028]
    set e2 [envelope::law 0.038 0.089]
    list $e1 $e2 [expr {20*log10($e1*(0.089/0.028)**2/$e2)}]
} -match close -result {4.99274e-3 40.7157e-3 1.86082}

test fit_law-2.0 {a ratio beyond the square law fails} -body {
    envelope::fit_law 0.01 1e-3 0.02 4.1e-3
} -returnCodes error -match glob -result {*outside*}

test fit_law-2.1 {a falling envelope fails} -body {
    envelope::fit_law 0.01 1e-3 0.02 0.9e-3
} -returnCodes error -match glob -result {*outside*}

test fit_law-2.2 {a missing envelope fails} -body {
    envelope::fit_law 0.01 1e-3 0.02 {}
} -returnCodes error -match glob -result {*positive*}

# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

test fit_knee-1.0 {swing and knee recovered from two points} -body {
    set yt [envelope::compress 15.0 0.6 2.5 0.1]
    set xk [expr {$yt/15.0}]
    set yk [envelope::compress 15.0 0.6 2.5 $xk]
    envelope::fit_knee 15.0 0.1 $yt $xk $yk
} -match close -result {0.6 2.5}

test fit_knee-1.1 {a soft knee} -body {
    set yt [envelope::compress 10.0 0.3 1.2 0.2]
    set xk [expr {$yt/10.0}]
    set yk [envelope::compress 10.0 0.3 1.2 $xk]
    envelope::fit_knee 10.0 0.2 $yt $xk $yk
} -match close -result {0.3 1.2}

test fit_knee-2.0 {a straight curve fails} -body {
    envelope::fit_knee 15.0 0.1 1.5 0.05 0.75
} -returnCodes error -match glob -result {*no compression*}

test compress-1.0 {small signals see the gain, large ones the swing} -body {
    list [expr {[envelope::compress 15.0 0.6 2.0 1e-5]/1e-5}] [envelope::compress 15.0 0.6 2.0 10.0]
} -match close -result [list 15.0 [expr {150.0/sqrt(1 + 250.0**2)}]]

test interpolate-1.0 {between points, and at the ends} -body {
    list [envelope::interpolate {0 1 3} {0 2 -2} 2.0] [envelope::interpolate {0 1 3} {0 2 -2} 3.0]
} -match close -result {0.0 -2.0}

test interpolate-2.0 {outside the curve fails} -body {
    envelope::interpolate {0 1 3} {0 2 -2} 3.5
} -returnCodes error -match glob -result {*outside*}

# ------------------------------------------------------------------------------
# Figures and gains
# ------------------------------------------------------------------------------

test figures-1.0 {every name is read} -body {
    envelope::figures "junk\nenv_step = 1.5e-3\nbb_step = 2.25e-2\n" {env_step bb_step}
} -result {env_step 1.5e-3 bb_step 2.25e-2}

test figures-2.0 {a missing name fails} -body {
    envelope::figures "env_step = 1.5e-3\n" {env_step bb_step}
} -returnCodes error -match glob -result {*bb_step*}

test figures-2.1 {a garbled number fails} -body {
    envelope::figures "env_step = 1.5e-3x\nbb_step = 1\n" {env_step bb_step}
} -returnCodes error -match glob -result {*env_step*}

test gain_db-1.0 {a gain of 15 is 23.52 dB, not its half or double} -body {
    envelope::gain_db 2e-3 30e-3
} -match close -result 23.5218

test gain_db-1.1 {the error is the same in both orders} -body {
    set a [envelope::gain_db 1e-3 12e-3]
    set b [envelope::gain_db 1e-3 15e-3]
    list [expr {abs($a - $b)}] [expr {abs($b - $a)}]
} -match close -result [list [expr {20*log10(1.25)}] [expr {20*log10(1.25)}]]

test gain_db-2.0 {an inverted output fails} -body {
    envelope::gain_db 1e-3 -15e-3
} -returnCodes error -match glob -result {*no gain*}

test gain_db-2.1 {a missing step fails} -body {
    envelope::gain_db {} 15e-3
} -returnCodes error -match glob -result {*numbers*}

test available_peak-1.0 {-45 dBm into 50 ohm is 1.78 mV peak} -body {
    envelope::available_peak -45
} -match close -result 1.778279e-3

# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------

# The pattern's 1 bits cover samples 12 to 19 and 36 to 43
set first {12 19}
set last  {36 43}

test decode-1.0 {1001 at 8 samples a bit decodes} -body {
    envelope::decode [pattern 12 8 16 8] $first $last
} -result 1

test decode-1.1 {a stretched first 1 of 13 samples still decodes} -body {
    envelope::decode [pattern 12 13 11 8] $first $last
} -result 1

test decode-1.2 {a first high run of 14 samples fails} -body {
    envelope::decode [pattern 12 14 10 8] $first $last
} -result 0

test decode-1.3 {rising edges 19 or 28 samples apart fail, 20 and 27 pass} -body {
    list [envelope::decode [pattern 12 8 11 8] {12 19} {31 31}] \
        [envelope::decode [pattern 12 8 12 8] {12 19} {32 32}] \
        [envelope::decode [pattern 12 8 19 8] {12 19} {39 39}] \
        [envelope::decode [pattern 12 8 20 8] {12 19} {40 40}]
} -result {0 1 1 0}

test decode-1.4 {a stray edge after the pattern leaves it decoded} -body {
    set samples [pattern 12 8 16 8]
    lset samples 50 1
    envelope::decode $samples $first $last
} -result 1

test decode-1.5 {a stray edge before the pattern leaves it decoded} -body {
    set samples [pattern 12 8 16 8]
    lset samples 1 1
    list [envelope::decode $samples $first $last] [envelope::decode [lreplace $samples 0 0 1] $first $last]
} -result {1 1}

test decode-1.6 {a pair of edges a bit ahead of the pattern wakes too early} -body {
    envelope::decode [pattern 12 8 16 8] {20 27} {44 51}
} -result 0

test decode-1.7 {a missing last 1 fails} -body {
    envelope::decode [pattern 12 8 0 0] $first $last
} -result 0

test decode-1.8 {a swapped pattern, 0110, fails} -body {
    envelope::decode [pattern 20 16 21 0] $first $last
} -result 0

test decode-1.9 {a dropout inside the first 1 still decodes on its second edge} -body {
    set samples [pattern 12 8 16 8]
    lset samples 14 0
    envelope::decode $samples $first $last
} -result 1

test decode-2.0 {a garbled decision fails} -body {
    envelope::decode {0 0 1 x 0} $first $last
} -returnCodes error -match glob -result {*not 0 or 1*}

test sensitivity-1.0 {the sweep stops at the first level that misses a record} -body {
    envelope::sensitivity {{-40 20} {-41 20} {-42 19} {-43 20} {-44 0}} 20
} -result -41

test sensitivity-1.1 {the same levels in rising order} -body {
    envelope::sensitivity {{-44 0} {-43 20} {-42 19} {-41 20} {-40 20}} 20
} -result -41

test sensitivity-1.2 {every level decoding gives the lowest} -body {
    envelope::sensitivity {{-50 20} {-48 20} {-49 20}} 20
} -result -50

test sensitivity-2.0 {a sweep whose top level misses fails} -body {
    envelope::sensitivity {{-40 19} {-41 20}} 20
} -returnCodes error -match glob -result {*highest level*}

test sensitivity-2.1 {no levels fails} -body {
    envelope::sensitivity {} 20
} -returnCodes error -match glob -result {*no levels*}

# ------------------------------------------------------------------------------
# Noise records
# ------------------------------------------------------------------------------

test noise_record-1.0 {a flat 10 nV/rtHz to 10 MHz gives 31.6 uV rms} -body {
    envelope::rms [envelope::noise_record {1e3 1e8} {1e-8 1e-8} 16e-6 10e-9 10e6 3]
} -match close -result [expr {1e-8*sqrt(1e7)}]

test noise_record-1.1 {a density falling 20 dB a decade above 1 MHz} -body {
    set f {1e3 1e6 1e7 1e8}
    set d {1e-8 1e-8 1e-9 1e-10}
    set rms [envelope::rms [envelope::noise_record $f $d 16e-6 10e-9 10e6 5]]
    # 1e-16 V^2/Hz to 1 MHz, then 1e-4/f^2 to 10 MHz, bin by bin
    set power 0.0
    for {set k 1} {$k <= 160} {incr k} {
        set fk [expr {$k*62500.0}]
        set power [expr {$power + ($fk <= 1e6 ? 1e-16 : 1e-4/$fk**2)*62500.0}]
    }
    expr {abs($rms/sqrt($power) - 1) < 1e-3}
} -result 1

test noise_record-1.2 {one seed repeats, another differs} -body {
    set a [envelope::noise_record {1e3 1e8} {1e-8 1e-8} 4e-6 10e-9 5e6 1]
    set b [envelope::noise_record {1e3 1e8} {1e-8 1e-8} 4e-6 10e-9 5e6 1]
    set c [envelope::noise_record {1e3 1e8} {1e-8 1e-8} 4e-6 10e-9 5e6 2]
    list [expr {$a eq $b}] [expr {$a eq $c}]
} -result {1 0}

test noise_record-2.0 {a garbled spectrum fails} -body {
    envelope::noise_record {1e3 x} {1e-8 1e-8} 4e-6 10e-9 5e6 1
} -returnCodes error -match glob -result {*not a positive*}

test noise_record-2.1 {a missing spectrum fails} -body {
    envelope::noise_record {} {} 4e-6 10e-9 5e6 1
} -returnCodes error -match glob -result {*two or more*}

cleanupTests
