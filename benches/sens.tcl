# ==============================================================================
# sens.tcl             noise margin and sensitivity on the envelope model
# ==============================================================================

source [file join [pwd] benches chain_fit.tcl]

# Residual aim at ENVP, noise records and the falling sweep
set residual_aim 0.18e-3
set records      20
set count        32768
set dt           6.25e-9
set f_high       10e6
set seed         1
set clock        250e-9
set levels       {}
for {set level -30} {$level >= -60} {incr level -1} {
    lappend levels $level
}
set span  [expr {$count*$dt}]
set f_low [expr {1.0/$span}]

# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

set parameters [fit::all sens]
fit::print $parameters
set gain [dict get $parameters gain]

# ------------------------------------------------------------------------------
# Noise at the comparator input
# ------------------------------------------------------------------------------

# The chain at its operating point with the carrier off, code 16, SEARCH
# low and THREN high. ngspice has no periodic noise, so RF noise that the
# carrier would fold down is not in it. KLU gives wrong .noise results
# here, so this deck asks for Sparse. The devices are ranked over the
# records' band, because the floor above 10 MHz, which the records leave
# out, would rank them otherwise. The spectrum comes from the wider run.
set spectrum [file join $fit::folder noise_spectrum.txt]
set deck "[fit::chain][string map [list @SPECTRUM@ $spectrum @LOW@ $f_low @HIGH@ $f_high] {
VANT   carrier 0 dc 0 ac 1
.option sparse
.control
noise v(xafe.bbp, xafe.bbn) VANT dec 20 @LOW@ @HIGH@ 1
setplot noise2
print all
let total = onoise_total
echo "noise_total = $&total"
noise v(xafe.bbp, xafe.bbn) VANT dec 10 1k 100meg
setplot noise3
wrdata @SPECTRUM@ onoise_spectrum
setplot noise4
let wide = onoise_total
echo "noise_wide = $&wide"
.endc
}]"
set figures [fit::run sens noise "chain noise at the comparator input" $deck {noise_total noise_wide}]
set wide [dict get $figures noise_wide]
set channel [open [file join $fit::folder noise.log]]
set log [read $channel]
close $channel
if {[catch {envelope::noise_contributors $log} found]} {
    fit::stop sens "noise.log: $found"
}
lassign $found total shares

lassign [fit::spectrum sens $spectrum] frequencies densities

# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

set sigma_cmp [envelope::band_rms $frequencies $densities $span $f_low $f_high]
set sigma [expr {$sigma_cmp/$gain}]
set threshold [expr {[dict get $parameters threshold]/$gain}]
set margin [envelope::margin $threshold $residual_aim $sigma]

puts [format "noise at the comparator input: %.3g mV rms from 1 kHz to 100 MHz (.noise), %.3g mV rms over the records' band, %.1f kHz to %.0f MHz, whose devices are ranked below" \
    [expr {$wide*1e3}] [expr {$sigma_cmp*1e3}] [expr {$f_low/1e3}] [expr {$f_high/1e6}]]
foreach pair $shares {
    lassign $pair device share
    if {$share > 0.1} {
        puts [format "contributor %-32s %5.1f %% of the noise power" $device [expr {$share*100}]]
    }
}
puts [format "noise_cmp_total_mv = %.4g" [expr {$wide*1e3}]]
puts [format "noise_cmp_mv = %.4g" [expr {$sigma_cmp*1e3}]]
puts [format "sigma_envp_uv = %.4g" [expr {$sigma*1e6}]]
puts [format "threshold_envp_uv = %.4g" [expr {$threshold*1e6}]]
puts [format "margin_sigma = %.3f" $margin]

# ------------------------------------------------------------------------------
# Noise records
# ------------------------------------------------------------------------------

# One file of seeded records at the comparator input, a column each, read
# by a file source in both runs below. Records repeat after span.
set samples [envelope::noise_records $frequencies $densities $count $dt $f_low $f_high $seed $records]
set record_file [file join $fit::folder noise_records.txt]
set channel [open $record_file w]
for {set i 0} {$i < $count} {incr i} {
    set row [format %.6e [expr {$i*$dt}]]
    foreach record $samples {
        append row [format " %.5e" [lindex $record $i]]
    }
    puts $channel $row
}
close $channel
set nodes {}
for {set record 1} {$record <= $records} {incr record} {
    lappend nodes noise$record 0
}
set ones [join [lrepeat $records 1]]
set zeros [join [lrepeat $records 0]]
set file_source [string map [list @NODES@ $nodes @FILE@ $record_file @ONES@ $ones @ZEROS@ $zeros] {
ANOISE %vd([@NODES@]) noise_records
.model noise_records filesource (file="@FILE@" amploffset=[@ZEROS@] amplscale=[@ONES@]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
}]

# Decisions of a wrdata file written with one scale column, a list of
# samples for each vector
proc decisions {path columns} {
    set half [expr {$fit::vdd/2.0}]
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set found [lrepeat $columns {}]
    foreach row $rows {
        if {[llength $row] != $columns + 1} {
            fit::stop sens "[file tail $path]: a row holds [llength $row] values, not [expr {$columns + 1}]"
        }
        set c 0
        foreach value [lrange $row 1 end] {
            if {![string is double -strict $value]} {
                fit::stop sens "[file tail $path]: '$value' is not a number"
            }
            lset found $c end+1 $value
            incr c
        }
    }
    list [llength $rows] $found
}

# ------------------------------------------------------------------------------
# Falling sweep, trimmed and worst die
# ------------------------------------------------------------------------------

# Idle, 1001 at 500 kb/s, idle. The bits start 125 ns after a clock edge,
# and the model's comparator is sampled on every edge of a 4 MHz clock.
# The trimmed die trips at its threshold, the worst die at its threshold
# raised by the residual aim. Each record's first 14 us serve here, at a
# time step of two record samples, eight to a period at the band's top.
set t_bit   2e-6
set t_edge  20e-9
set t_start 1.125e-6
set t_stop  14e-6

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

set placements [list trimmed 0.0 worst [expr {$residual_aim*$gain}]]
set cards ""
set instances ""
set vectors {}
foreach {placement offset} $placements {
    append cards [fit::card $placement $parameters $offset] \n
    foreach level $levels {
        set tag [string map {- m} $level]
        set peak [envelope::available_peak $level]
        append instances "BAV${placement}_$tag vav${placement}_$tag 0 V = $peak*v(pattern)\n"
        for {set record 1} {$record <= $records} {incr record} {
            set name ${placement}_${tag}_$record
            append instances "N$name vav${placement}_$tag noise$record env$name bb$name cmp$name\n"
            append instances "+ trim4 trim3 trim2 trim1 trim0 search thren $placement\n"
            lappend vectors "v(cmp$name)"
        }
    }
}
set sweep_file [file join $fit::folder decisions.txt]
set deck [string map [list @CARDS@ $cards @HELD@ [fit::held] @PATTERN@ $points \
    @SOURCE@ $file_source @INSTANCES@ $instances @OSDI@ $fit::osdi @STOP@ $t_stop \
    @CLOCK@ $clock @FILE@ $sweep_file @VECTORS@ [join $vectors] @STEP@ [expr {2*$dt}]] {
@CARDS@
@HELD@
VPAT pattern 0 PWL(@PATTERN@)
@SOURCE@
@INSTANCES@
.control
pre_osdi @OSDI@
set wr_singlescale
save @VECTORS@
tran @CLOCK@ @STOP@ 0 @STEP@
linearize
wrdata @FILE@ @VECTORS@
echo "sweep_runs = 1"
.endc
}]
fit::run sens sweep "envelope model with seeded noise records, falling sweep" $deck sweep_runs

lassign [decisions $sweep_file [llength $vectors]] rows values
set expected [expr {int(round($t_stop/$clock)) + 1}]
if {$rows != $expected} {
    fit::stop sens "decisions.txt holds $rows samples, not $expected"
}
set half [expr {$fit::vdd/2.0}]

# Samples inside the first and the last 1 bit, a sample later for the
# decoder's majority
set first [list [expr {int(ceil(($t_start + $t_bit)/$clock)) + 1}] [expr {int(floor(($t_start + 2*$t_bit)/$clock)) + 1}]]
set last  [list [expr {int(ceil(($t_start + 4*$t_bit)/$clock)) + 1}] [expr {int(floor(($t_start + 5*$t_bit)/$clock)) + 1}]]
set c 0
foreach {placement offset} $placements {
    set results($placement) {}
    foreach level $levels {
        set decoded 0
        for {set record 1} {$record <= $records} {incr record} {
            set samples_c [lmap value [lindex $values $c] {expr {$value > $half}}]
            incr decoded [envelope::decode $samples_c $first $last]
            incr c
        }
        lappend results($placement) [list $level $decoded]
        puts [format "decoded_%s_%s_dbm = %d" $placement [string map {- m} $level] $decoded]
    }
}

# ------------------------------------------------------------------------------
# Idle records, idle die
# ------------------------------------------------------------------------------

# The idle die trips at its threshold lowered by the residual aim. Every
# record runs its whole length with the carrier off; the comparator's
# rising edges are counted on the record's own time step, and its
# decisions, taken every clock, go through the decoder's rule.
set instances ""
set vectors {}
for {set record 1} {$record <= $records} {incr record} {
    append instances "NIDLE$record vav_idle noise$record env_idle$record bb_idle$record cmp_idle$record\n"
    append instances "+ trim4 trim3 trim2 trim1 trim0 search thren idle\n"
    lappend vectors "v(cmp_idle$record)"
}
set idle_file [file join $fit::folder idle.txt]
set idle_stop [expr {($count - 1)*$dt}]
set deck [string map [list @CARD@ [fit::card idle $parameters [expr {-$residual_aim*$gain}]] \
    @HELD@ [fit::held] @SOURCE@ $file_source @INSTANCES@ $instances @OSDI@ $fit::osdi \
    @STOP@ $idle_stop @FILE@ $idle_file @VECTORS@ [join $vectors] @DT@ $dt] {
@CARD@
@HELD@
VAV  vav_idle 0 0
@SOURCE@
@INSTANCES@
.control
pre_osdi @OSDI@
set wr_singlescale
save @VECTORS@
tran @DT@ @STOP@ 0 @DT@
linearize
wrdata @FILE@ @VECTORS@
echo "idle_runs = 1"
.endc
}]
fit::run sens idle "envelope model on idle noise records, trip lowered" $deck idle_runs

lassign [decisions $idle_file $records] rows values
if {$rows != $count} {
    fit::stop sens "idle.txt holds $rows samples, not $count"
}
set stride [expr {int(round($clock/$dt))}]
set wakes 0
set rises 0
foreach waveform $values {
    incr rises [envelope::rising_edges $waveform $half]
    set sampled {}
    for {set i 0} {$i < $count} {incr i $stride} {
        lappend sampled [expr {[lindex $waveform $i] > $half}]
    }
    if {[llength [envelope::wake_pair $sampled]]} {
        incr wakes
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "every figure below is an estimate: the envelope model with %d seeded records of %.1f us shaped to the .noise spectrum at the comparator input, %.1f kHz to %.0f MHz; flicker noise below %.1f kHz (one over the record) is missing" \
    $records [expr {$span*1e6}] [expr {$f_low/1e3}] [expr {$f_high/1e6}] [expr {$f_low/1e3}]]
puts "idle_wakes = $wakes"
puts "idle_rises = $rises"
puts [format "idle_rises_per_ms = %.4g" [expr {$rises/($records*$span*1e3)}]]

# A sweep whose highest level misses a record gives no figure, so its
# row fails for want of one while the other figures stand
foreach {placement name} {trimmed sensitivity_dbm worst sensitivity_worst_dbm} {
    if {[catch {envelope::sensitivity $results($placement) $records} sensitivity]} {
        puts "$name: no figure, $sensitivity"
        continue
    }
    set envelope [expr {[dict get $parameters load]*[envelope::law [dict get $parameters n_ut] \
        [expr {10**([dict get $parameters front_gain_db]/20.0)*[envelope::available_peak $sensitivity]}]]}]
    puts [format "%s_envelope_mv = %.4g" $placement [expr {$envelope*1e3}]]
    puts [format "%s = %.1f" $name $sensitivity]
}
