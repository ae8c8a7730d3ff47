# ==============================================================================
# sens.tcl             sensitivity estimate on the envelope model
# ==============================================================================

source [file join [pwd] benches chain_fit.tcl]

set records 20
set levels  {}
for {set level -40} {$level >= -62} {incr level -1} {
    lappend levels $level
}

# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

set parameters [fit::all sens]
fit::print $parameters

# ------------------------------------------------------------------------------
# Noise at the detector output
# ------------------------------------------------------------------------------

# The chain at its operating point with the carrier off. ngspice has no
# periodic noise, so RF noise that the carrier would fold down is not in it.
# KLU gives wrong .noise results here, so this deck asks for Sparse.
set spectrum [file join $fit::folder noise_spectrum.txt]
set deck "[fit::chain][string map [list @SPECTRUM@ $spectrum] {
VANT   carrier 0 dc 0 ac 1
.option sparse
.control
noise v(xafe.envp, xafe.envn) VANT dec 20 1k 100meg
setplot noise1
wrdata @SPECTRUM@ onoise_spectrum
setplot noise2
let total_uv = onoise_total*1e6
echo "noise_total_uv = $&total_uv"
.endc
}]"
set noise [fit::run sens noise "chain noise at the detector output" $deck noise_total_uv]

set channel [open $spectrum]
set rows [split [string trim [read $channel]] \n]
close $channel
set frequencies {}
set densities {}
foreach row $rows {
    if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]]
            || ![string is double -strict [lindex $row 1]]} {
        fit::stop sens "noise_spectrum.txt: unreadable row '$row'"
    }
    lappend frequencies [lindex $row 0]
    lappend densities [lindex $row 1]
}
if {[llength $frequencies] < 20} {
    fit::stop sens "noise_spectrum.txt holds [llength $frequencies] points"
}

# ------------------------------------------------------------------------------
# Pattern and noise records
# ------------------------------------------------------------------------------

# Idle, 1001 at 500 kb/s, idle. The bits start 125 ns after a clock edge,
# and the model's comparator is sampled on every edge of a 4 MHz clock.
set t_bit   2e-6
set t_edge  20e-9
set t_start 1.125e-6
set t_stop  14e-6
set clock   250e-9
set dt      10e-9
set f_max   10e6

set pattern {0 1 0 0 1 0}
set points "0 0"
set state 0
foreach bit $pattern index {0 1 2 3 4 5} {
    set t [expr {$t_start + $index*$t_bit}]
    if {$bit != $state} {
        append points [format " %.4e %d %.4e %d" $t $state [expr {$t + $t_edge}] $bit]
        set state $bit
    }
}

set sources ""
set record_rms {}
for {set record 1} {$record <= $records} {incr record} {
    set samples [envelope::noise_record $frequencies $densities $t_stop $dt $f_max $record]
    lappend record_rms [envelope::rms $samples]
    set pwl ""
    set i 0
    foreach sample $samples {
        if {$i % 8 == 0} {
            append pwl "\n+"
        }
        append pwl [format " %.4e %.4e" [expr {$i*$dt}] $sample]
        incr i
    }
    append sources "VN$record noise$record 0 PWL($pwl)\n"
}

# ------------------------------------------------------------------------------
# Model at falling input power
# ------------------------------------------------------------------------------

set instances ""
set vectors {}
foreach level $levels {
    set tag [string map {- m} $level]
    set peak [envelope::available_peak $level]
    append instances "BAV$tag vav$tag 0 V = $peak*v(pattern)\n"
    for {set record 1} {$record <= $records} {incr record} {
        append instances "N${tag}_$record vav$tag noise$record env${tag}_$record bb${tag}_$record cmp${tag}_$record chain\n"
        lappend vectors "v(cmp${tag}_$record)"
    }
}
set decisions [file join $fit::folder decisions.txt]
set deck [string map [list @CARD@ [fit::card chain $parameters] @PATTERN@ $points \
    @SOURCES@ $sources @INSTANCES@ $instances @OSDI@ $fit::osdi @STOP@ $t_stop \
    @CLOCK@ $clock @DECISIONS@ $decisions @VECTORS@ [join $vectors] @DT@ $dt] {
@CARD@
VPAT pattern 0 PWL(@PATTERN@)
@SOURCES@
@INSTANCES@
.control
pre_osdi @OSDI@
save @VECTORS@
tran @CLOCK@ @STOP@ 0 @DT@
linearize
wrdata @DECISIONS@ @VECTORS@
echo "model_runs = 1"
.endc
}]
fit::run sens decode "envelope model with seeded noise records" $deck model_runs

# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------

# wrdata writes a time column before each vector's column
set channel [open $decisions]
set rows [split [string trim [read $channel]] \n]
close $channel
set half [expr {$fit::vdd/2.0}]
set expected [expr {int(round($t_stop/$clock)) + 1}]
if {[llength $rows] != $expected} {
    fit::stop sens "decisions.txt holds [llength $rows] samples, not $expected"
}
set columns [llength $vectors]
foreach row $rows {
    if {[llength $row] != 2*$columns} {
        fit::stop sens "decisions.txt: a row holds [llength $row] values, not [expr {2*$columns}]"
    }
    for {set c 0} {$c < $columns} {incr c} {
        set value [lindex $row [expr {2*$c + 1}]]
        if {![string is double -strict $value]} {
            fit::stop sens "decisions.txt: '$value' is not a number"
        }
        lappend sampled($c) [expr {$value > $half}]
    }
}
# Samples inside the first and the last 1 bit
set first [list [expr {int(ceil(($t_start + $t_bit)/$clock))}] [expr {int(floor(($t_start + 2*$t_bit)/$clock))}]]
set last  [list [expr {int(ceil(($t_start + 4*$t_bit)/$clock))}] [expr {int(floor(($t_start + 5*$t_bit)/$clock))}]]
set results {}
set c 0
foreach level $levels {
    set decoded 0
    for {set record 1} {$record <= $records} {incr record} {
        incr decoded [envelope::decode $sampled($c) $first $last]
        incr c
    }
    lappend results [list $level $decoded]
    puts [format "decoded_%s_dbm = %d" [string map {- m} $level] $decoded]
}

set worst_rms [tcl::mathfunc::max {*}$record_rms]
set threshold_detector [expr {[dict get $parameters threshold]/[dict get $parameters gain]}]
puts "sensitivity_dbm is an estimate: the envelope model, with noise records shaped to the .noise spectrum at the detector output"
puts [format "noise_record_rms_uv = %.4g" [expr {$worst_rms*1e6}]]
puts [format "threshold_at_detector_mv = %.4g" [expr {$threshold_detector*1e3}]]

if {[catch {envelope::sensitivity $results $records} sensitivity]} {
    fit::stop sens "$sensitivity, so the sweep gives no sensitivity at this corner"
}
set law_at [expr {[dict get $parameters load]*[envelope::law [dict get $parameters n_ut] \
    [expr {10**([dict get $parameters front_gain_db]/20.0)*[envelope::available_peak $sensitivity]}]]}]
puts [format "envelope_at_sensitivity_mv = %.4g" [expr {$law_at*1e3}]]
puts [format "sensitivity_dbm = %.1f" $sensitivity]
