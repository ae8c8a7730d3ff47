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

# The pattern's 1 bits cover samples 12 to 19 and 36 to 43, and the
# decoder's level rises a sample after the decisions
set first {13 20}
set last  {37 44}

test majority-1.0 {a lone high sample is dropped, two in three pass a sample late} -body {
    envelope::majority {0 1 0 0 1 1 1 0 0 1 0 1}
} -result {0 0 0 0 0 1 1 1 0 0 0 1}

test majority-2.0 {a garbled decision fails} -body {
    envelope::majority {0 0 1 x 0}
} -returnCodes error -match glob -result {*not 0 or 1*}

test wake_pair-1.0 {1001 at 8 samples a bit wakes on the level's edges} -body {
    envelope::wake_pair [pattern 12 8 16 8]
} -result {13 37}

test wake_pair-1.1 {idle decisions raise no WAKE} -body {
    envelope::wake_pair [lrepeat 57 0]
} -result {}

test wake_pair-1.2 {two glitches of one sample 24 apart raise no WAKE, of two samples they do} -body {
    set single [lrepeat 57 0]
    lset single 10 1
    lset single 34 1
    set double [lrepeat 57 0]
    lset double 10 1
    lset double 11 1
    lset double 34 1
    lset double 35 1
    list [envelope::wake_pair $single] [envelope::wake_pair $double]
} -result {{} {11 35}}

test wake_pair-1.3 {the first qualifying pair is taken, in either position} -body {
    list [envelope::wake_pair [concat [pattern 2 4 20 4] [lrepeat 30 0]]] \
        [envelope::wake_pair [concat [lrepeat 30 0] [pattern 2 4 20 4]]]
} -result {{3 27} {33 57}}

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
    list [envelope::decode [pattern 12 8 11 8] {13 20} {32 32}] \
        [envelope::decode [pattern 12 8 12 8] {13 20} {33 33}] \
        [envelope::decode [pattern 12 8 19 8] {13 20} {40 40}] \
        [envelope::decode [pattern 12 8 20 8] {13 20} {41 41}]
} -result {0 1 1 0}

test decode-1.4 {a stray pulse after the pattern leaves it decoded} -body {
    set samples [pattern 12 8 16 8]
    lset samples 50 1
    lset samples 51 1
    envelope::decode $samples $first $last
} -result 1

test decode-1.5 {a stray pulse before the pattern leaves it decoded} -body {
    set samples [pattern 12 8 16 8]
    lset samples 1 1
    lset samples 2 1
    list [envelope::decode $samples $first $last] [envelope::decode [lreplace $samples 0 0 1] $first $last]
} -result {1 1}

test decode-1.6 {a pair of edges a bit ahead of the pattern wakes too early} -body {
    envelope::decode [pattern 12 8 16 8] {21 28} {45 52}
} -result 0

test decode-1.7 {a missing last 1 fails} -body {
    envelope::decode [pattern 12 8 0 0] $first $last
} -result 0

test decode-1.8 {a swapped pattern, 0110, fails} -body {
    envelope::decode [pattern 20 16 21 0] $first $last
} -result 0

test decode-1.9 {a pulse inside the 00 gap moves the gap and fails the record} -body {
    set samples [pattern 12 8 16 8]
    lset samples 27 1
    lset samples 28 1
    envelope::decode $samples $first $last
} -result 0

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

test rising_edges-1.0 {three rises across half the supply, a start above counts} -body {
    list [envelope::rising_edges {0 1.8 1.8 0 0.2 1.7 0.1 1.8 0} 0.9] \
        [envelope::rising_edges {1.8 0 1.8} 0.9]
} -result {3 2}

test rising_edges-1.1 {falling edges are not counted} -body {
    envelope::rising_edges {1.8 1.8 0 0 0} 0.9
} -result 1

test rising_edges-2.0 {a garbled value fails} -body {
    envelope::rising_edges {0 1.8 nan?} 0.9
} -returnCodes error -match glob -result {*not a number*}

test rising_edges-2.1 {no values fail} -body {
    envelope::rising_edges {} 0.9
} -returnCodes error -match glob -result {*no values*}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

test trim_code-1.0 {TRIM4 is the most significant bit} -body {
    list [envelope::trim_code {1.8 0 0 0 0} 1.8] [envelope::trim_code {0 0 0 0 1.8} 1.8] \
        [envelope::trim_code {0 1.8 1.8 0 1.8} 1.8]
} -result {16 1 13}

test trim_code-2.0 {a bit at half the supply fails} -body {
    envelope::trim_code {1.8 0.9 0 0 0} 1.8
} -returnCodes error -match glob -result {*no logic level*}

test trim_code-2.1 {a missing bit fails} -body {
    envelope::trim_code {1.8 0 0 0} 1.8
} -returnCodes error -match glob -result {*5 bits*}

test residual-1.0 {an offset of 3 steps is nulled at code 13, not 19} -body {
    list [envelope::residual 12e-3 4e-3 13] [envelope::residual 12e-3 4e-3 19]
} -match close -result {0.0 24e-3}

test residual-1.1 {a negative offset is nulled above code 16} -body {
    envelope::residual -10e-3 4e-3 18
} -match close -result -2e-3

test residual-2.0 {a falling step fails} -body {
    envelope::residual 1e-3 -4e-3 16
} -returnCodes error -match glob -result {*does not raise*}

test residual-2.1 {a missing code fails} -body {
    envelope::residual 1e-3 4e-3 {}
} -returnCodes error -match glob -result {*numbers*}

# ------------------------------------------------------------------------------
# Noise records
# ------------------------------------------------------------------------------

test band_rms-1.0 {a flat 10 nV/rtHz over 100 bins of 10 kHz gives 10 uV rms} -body {
    envelope::band_rms {1e3 1e8} {1e-8 1e-8} 100e-6 10e3 1e6
} -match close -result 1e-5

test band_rms-1.1 {a density falling 20 dB a decade above 1 MHz} -body {
    set f {1e3 1e6 1e7 1e8}
    set d {1e-8 1e-8 1e-9 1e-10}
    set rms [envelope::band_rms $f $d 16e-6 1 10e6]
    # 1e-16 V^2/Hz to 1 MHz, then 1e-4/f^2 to 10 MHz, bin by bin
    set power 0.0
    for {set k 1} {$k <= 160} {incr k} {
        set fk [expr {$k*62500.0}]
        set power [expr {$power + ($fk <= 1e6 ? 1e-16 : 1e-4/$fk**2)*62500.0}]
    }
    expr {abs($rms/sqrt($power) - 1) < 1e-6}
} -result 1

test band_rms-2.0 {a garbled spectrum fails} -body {
    envelope::band_rms {1e3 x} {1e-8 1e-8} 16e-6 1 10e6
} -returnCodes error -match glob -result {*not a positive*}

test band_rms-2.1 {a band that holds no bin fails} -body {
    envelope::band_rms {1e3 1e8} {1e-8 1e-8} 16e-6 10e3 50e3
} -returnCodes error -match glob -result {*no frequency bin*}

test fourier-1.0 {one phasor at bin 1 of 8 turns by an eighth of a circle a sample} -body {
    lassign [envelope::fourier {0 1 0 0 0 0 0 0} {0 0 0 0 0 0 0 0}] re im
    concat $re $im
} -match close -result [list 1 [expr {sqrt(0.5)}] 0 [expr {-sqrt(0.5)}] -1 [expr {-sqrt(0.5)}] 0 [expr {sqrt(0.5)}] \
    0 [expr {sqrt(0.5)}] 1 [expr {sqrt(0.5)}] 0 [expr {-sqrt(0.5)}] -1 [expr {-sqrt(0.5)}]]

test fourier-2.0 {a length that is not a power of two fails} -body {
    envelope::fourier {0 1 0} {0 0 0}
} -returnCodes error -match glob -result {*power of two*}

test noise_records-1.0 {both records of a pair hold the band's rms} -body {
    set f {1e3 1e6 1e7 1e8}
    set d {1e-8 1e-8 1e-9 1e-10}
    set records [envelope::noise_records $f $d 1024 10e-9 1 10e6 7 2]
    set expected [envelope::band_rms $f $d 10.24e-6 1 10e6]
    lmap record $records {expr {[envelope::rms $record]/$expected}}
} -match close -result {1.0 1.0}

test noise_records-1.1 {a single bin at 1 MHz rises 10 times in 10 us, at its bin's peak} -body {
    set record [lindex [envelope::noise_records {1e3 1e8} {1e-2 1e-2} 1024 9.765625e-9 0.99e6 1.01e6 3 1] 0]
    set low [lsearch -real -exact $record [tcl::mathfunc::min {*}$record]]
    set rotated [concat [lrange $record $low end] [lrange $record 0 $low-1]]
    set peak [expr {sqrt(2)*[envelope::rms $record]}]
    list [envelope::rising_edges $rotated 0.0] [expr {abs($peak/(1e-2*sqrt(2*100e3)) - 1) < 1e-9}]
} -result {10 1}

test noise_records-1.2 {one seed repeats, another differs, a pair is two records} -body {
    set a [envelope::noise_records {1e3 1e8} {1e-8 1e-8} 256 10e-9 1 5e6 1 3]
    set b [envelope::noise_records {1e3 1e8} {1e-8 1e-8} 256 10e-9 1 5e6 1 3]
    set c [envelope::noise_records {1e3 1e8} {1e-8 1e-8} 256 10e-9 1 5e6 2 3]
    list [llength $a] [expr {$a eq $b}] [expr {$a eq $c}] [expr {[lindex $a 0] eq [lindex $a 1]}]
} -result {3 1 0 0}

test noise_records-2.0 {a record length that is not a power of two fails} -body {
    envelope::noise_records {1e3 1e8} {1e-8 1e-8} 1000 10e-9 1 5e6 1 1
} -returnCodes error -match glob -result {*power of two*}

test noise_records-2.1 {a band up to half the sample rate fails} -body {
    envelope::noise_records {1e3 1e8} {1e-8 1e-8} 256 10e-9 1 50e6 1 1
} -returnCodes error -match glob -result {*half the sample rate*}

test noise_records-2.2 {a missing spectrum fails} -body {
    envelope::noise_records {} {} 256 10e-9 1 5e6 1 1
} -returnCodes error -match glob -result {*two or more*}

# ------------------------------------------------------------------------------
# Noise contributors and margin
# ------------------------------------------------------------------------------

# A transistor of 3 uV with its parts, a kit resistor of 4 uV in body and
# head, a plain resistor of 1 uV, and a total of sqrt(26) uV
set noise2 {
onoise_total = 5.0990195136e-06
onoise_total.m.xafe.xbb.xm1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-06
onoise_total.m.xafe.xbb.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 2.9e-06
onoise_total.m.xafe.xbb.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf = 0.7e-06
onoise_total_r.xafe.xbb.xrinp.x0.rbody = 3.0e-06
onoise_total_r.xafe.xbb.xrinp.x0.rbody_1overf = 0.0
onoise_total_r.xafe.xbb.xrinp.x0.rbody_thermal = 3.0e-06
onoise_total_r.xafe.xbb.xrinp.x0.rhead = 2.6457513111e-06
onoise_total_r.xafe.xbb.xrinp.x0.rhead_thermal = 2.6457513111e-06
onoise_total_rsrc = 1.0e-06
onoise_total_rsrc_thermal = 1.0e-06
}

test noise_contributors-1.0 {parts are not counted twice, the kit's devices are whole} -body {
    lassign [envelope::noise_contributors $noise2] total shares
    list [lmap pair $shares {lindex $pair 0}] [close_to [list 5.0990195136e-06 {*}[lmap pair $shares {lindex $pair 1}]] \
        [list $total [expr {16/26.0}] [expr {9/26.0}] [expr {1/26.0}]]]
} -result {{xafe.xbb.xrinp xafe.xbb.xm1 rsrc} 1}

test noise_contributors-1.1 {the largest comes first whatever the order of the lines} -body {
    set reversed [join [lreverse [split [string trim $noise2] \n]] \n]
    lmap pair [lindex [envelope::noise_contributors $reversed] 1] {lindex $pair 0}
} -result {xafe.xbb.xrinp xafe.xbb.xm1 rsrc}

test noise_contributors-2.0 {a total the devices do not add up to fails} -body {
    envelope::noise_contributors [string map {5.0990195136e-06 7.0e-06} $noise2]
} -returnCodes error -match glob -result {*add to*}

test noise_contributors-2.1 {a garbled entry fails} -body {
    envelope::noise_contributors [string map {1.0e-06 1.0e-0x} $noise2]
} -returnCodes error -match glob -result {*onoise_total_rsrc*}

test noise_contributors-2.2 {a log without the total fails} -body {
    envelope::noise_contributors [string map {"onoise_total = " "inoise_total = "} $noise2]
} -returnCodes error -match glob -result {*no positive onoise_total*}

test margin-1.0 {a 0.45 mV threshold less 0.18 mV over 54 uV is 5 sigma} -body {
    envelope::margin 0.45e-3 0.18e-3 54e-6
} -match close -result 5.0

test margin-1.1 {a residual of either sign lowers the margin} -body {
    list [envelope::margin 0.45e-3 -0.18e-3 54e-6] [envelope::margin 0.45e-3 0.09e-3 54e-6]
} -match close -result {5.0 6.6666667}

test margin-2.0 {no noise fails} -body {
    envelope::margin 0.45e-3 0.18e-3 0
} -returnCodes error -match glob -result {*no margin*}

test margin-2.1 {a missing threshold fails} -body {
    envelope::margin {} 0.18e-3 54e-6
} -returnCodes error -match glob -result {*numbers*}

cleanupTests
