# ==============================================================================
# chain_fit.tcl        block runs that fit the chain's envelope model
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require envelope

namespace eval fit {
    variable root   [pwd]
    variable folder $::env(SIGNOFF_DIR)
    variable vdd    $::env(SIGNOFF_VDD)
    variable osdi   [file join [pwd] build model bleepwake.osdi]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc fit::inputs {bench} {
    variable osdi
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            puts stderr "$bench: $name ($::env($name)) cannot be read"
            exit 1
        }
    }
    if {![file readable $osdi]} {
        puts stderr "$bench: $osdi is missing, run make model first"
        exit 1
    }
}

# Writes NAME.sp in the run folder, runs it and returns its log. Any
# ngspice error, and any line in names that the log lacks, stops the bench.
proc fit::run {bench name title body names} {
    variable folder
    variable root
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel [string map [list @ROOT@ $root] $body]
    puts $channel ".end"
    close $channel

    set start [clock milliseconds]
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        # ngspice exits non-zero on some warnings, so judge by the log
    }
    set seconds [expr {([clock milliseconds] - $start)/1000.0}]
    set channel [open [file join $folder $name.log] w]
    puts $channel $log
    close $channel

    if {[regexp -line -nocase {^\s*(error\M.*|.*\mfailed!.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$} $log line]} {
        puts stderr "$bench: $name.sp: ngspice reported: [string trim $line]"
        exit 1
    }
    if {[catch {envelope::figures $log $names} figures]} {
        puts stderr "$bench: $name.log: $figures"
        exit 1
    }
    puts [format "run_%s_s = %.1f" $name $seconds]
    return $figures
}

proc fit::stop {bench message} {
    puts stderr "$bench: $message"
    exit 1
}

# Frequencies and densities of a noise spectrum written by wrdata
proc fit::spectrum {bench path} {
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set frequencies {}
    set densities {}
    foreach row $rows {
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]]
                || ![string is double -strict [lindex $row 1]]} {
            stop $bench "[file tail $path]: unreadable row '$row'"
        }
        lappend frequencies [lindex $row 0]
        lappend densities [lindex $row 1]
    }
    if {[llength $frequencies] < 20} {
        stop $bench "[file tail $path] holds [llength $frequencies] points"
    }
    list $frequencies $densities
}

# ------------------------------------------------------------------------------
# Detector load
# ------------------------------------------------------------------------------

# The baseband amplifier as the detector's load, biased from bw_bias, so
# the fits follow any change of the amplifier. The comparator behind it is
# left out: it moved the detector's figures by under 0.1 % and cost 35 s
# of the carrier run.
proc fit::load {} {
    return {
XBB    vdda 0 envp envn bbp bbn ibbb 0 bw_bbamp
}
}

# ------------------------------------------------------------------------------
# Front gain
# ------------------------------------------------------------------------------

# Available port voltage to the detector input at the carrier, with the
# match, the RF stage's 1 nH ground return and the detector loaded by the
# baseband amplifier and the comparator
proc fit::front {bench} {
    set body [load]
    append body {
.include @ROOT@/benches/match_network.spice
.include @ROOT@/benches/rf_pad.spice
VDD    vdda 0 {vdd}
XBIAS  vdda 0 iblna ibdet ibbb 0 0 biasok 0 bw_bias
VANT   antenna 0 dc 0 ac 2
RANT   antenna port 50
XMATCH port rfin match_network
XPAD   rfin vdda 0 rf_pad
XLNA   vdda vssrf rfin rfout iblna 0 bw_lna
LGND   vssrf 0 1n
XDET   vdda 0 rfout envp envn ibdet bw_envdet
.control
save v(rfout)
ac lin 3 905meg 925meg
meas ac front find vdb(rfout) at=915meg
echo "front_gain_db = $&front"
.endc
}
    dict get [run $bench front "front gain at the carrier" $body front_gain_db] front_gain_db
}

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

# Carrier at RFOUT through the RF stage's load resistance, at two levels
# aimed at the detector input of the -45 and -35 dBm rows, with a gap
# between them for the fall. The AC run first gives the divider from the
# source to RFOUT, so the two levels land near their aim. The output
# carries a ripple at the carrier as large as the envelope, and the
# amplifier's inputs follow a fast step late, so ENVP overshoots by about
# a tenth and settles in the amplifier's own time. The averages at ENVP
# therefore run over whole carrier periods (200 ns is 183 of them) long
# after each edge. The follower's time constants are taken behind the
# amplifier, where the ripple is gone: areas of step responses in cascade
# add, so each is the area between the amplifier's output and its final
# value over 500 ns after the edge, less the same area for the baseband
# fit's series step (settle), which is exact for a first-order follower.
proc fit::detector {bench front_gain_db settle} {
    variable vdd
    set aim_a [expr {10**($front_gain_db/20.0)*[envelope::available_peak -45]}]
    set aim_b [expr {10**($front_gain_db/20.0)*[envelope::available_peak -35]}]
    set body [string map [list @LOAD@ [load] @AIMA@ $aim_a @AIMB@ $aim_b @HALF@ [expr {$vdd/2.0}]] {
@LOAD@
VDD    vdda 0 {vdd}
XBIAS  vdda 0 0 ibdet ibbb 0 0 biasok 0 bw_bias
VLEVA  level_a 0 1
VLEVB  level_b 0 1
VONA   on_a 0 PWL(0 0 0.1u 0 0.11u 1 0.9u 1 0.91u 0)
VONB   on_b 0 PWL(0 0 1.5u 0 1.51u 1 2.1u 1)
BRF    carrier 0 V = (v(level_a)*v(on_a) + v(level_b)*v(on_b)) * sin(2*pi*915e6*time)
VAC    source carrier dc @HALF@ ac 1
RSRC   source rfout 1.6k
XDET   vdda 0 rfout envp envn ibdet bw_envdet
.option reltol=1e-5
.control
save v(rfout) v(envp) v(envn) v(bbp) v(bbn)
ac lin 3 905meg 925meg
meas ac divider find vm(rfout) at=915meg
let drive_a = @AIMA@/divider
let drive_b = @AIMB@/divider
alter VLEVA dc = $&drive_a
alter VLEVB dc = $&drive_b
tran 0.1n 2.1u 0 0.1n
let env = v(envp) - v(envn)
let bb = v(bbp) - v(bbn)
meas tran e_quiet avg env from=50n to=100n
meas tran e_a avg env from=700n to=900n
meas tran e_gap avg env from=1300n to=1500n
meas tran e_b avg env from=1900n to=2100n
meas tran rf_a pp v(rfout) from=700n to=900n
meas tran rf_b pp v(rfout) from=1900n to=2100n
meas tran b_quiet avg bb from=50n to=100n
meas tran b_a avg bb from=700n to=900n
let step_a = e_a - e_quiet
let step_b = e_b - e_gap
let amplitude_a = rf_a/2
let amplitude_b = rf_b/2
let rising = b_a - bb
let falling = bb - b_quiet
meas tran area_rise integ rising from=105n to=605n
meas tran area_fall integ falling from=905n to=1405n
let tau_rise = area_rise/(b_a - b_quiet)
let tau_fall = area_fall/(b_a - b_quiet)
echo "amplitude_a = $&amplitude_a"
echo "amplitude_b = $&amplitude_b"
echo "step_a = $&step_a"
echo "step_b = $&step_b"
echo "recovered = $&e_gap"
echo "quiet = $&e_quiet"
echo "tau_rise = $&tau_rise"
echo "tau_fall = $&tau_fall"
.endc
}]
    set figures [run $bench detector "detector law at two carrier levels" $body \
        {amplitude_a amplitude_b step_a step_b recovered quiet tau_rise tau_fall}]
    dict with figures {}
    if {abs($recovered - $quiet) > 0.1*$step_a} {
        stop $bench "detector output did not recover between the levels ($quiet V before, $recovered V after)"
    }
    if {[catch {envelope::fit_law $amplitude_a $step_a $amplitude_b $step_b} law]} {
        stop $bench $law
    }
    lassign $law n_ut load
    set tau_rise [expr {$tau_rise - [dict get $settle settle_rise]}]
    set tau_fall [expr {$tau_fall - [dict get $settle settle_fall]}]
    if {$tau_rise <= 0 || $tau_fall <= 0} {
        stop $bench "detector time constants $tau_rise and $tau_fall are not positive"
    }
    dict create n_ut $n_ut load $load tau_det $tau_rise tau_det_fall $tau_fall \
        amplitude_a $amplitude_a step_a $step_a amplitude_b $amplitude_b step_b $step_b
}

# ------------------------------------------------------------------------------
# Baseband amplifier
# ------------------------------------------------------------------------------

# Fed by the quiet detector with a source in series with ENVP, as the
# envelope moves ENVP alone, and loaded by the comparator at code 16. A
# 2 mV step gives the gain at the pins, the pole and the stretch at half of
# the step, and a slow ramp after it the compression. The share of the
# step that reaches the pins refers the trim bench's series source to
# ENVP. DC sweeps of this
# circuit fall back to gmin stepping at every point, about 0.2 s each, so
# the curve is taken from the ramp. The ramp's output lags by about 0.5 mV
# of input at 10 mV/us, so the curve is shifted to pass through zero.
proc fit::baseband {bench} {
    variable folder
    variable vdd
    set curve [file join $folder baseband_curve.txt]
    set body [string map [list @CURVE@ $curve @HALF@ [expr {$vdd/2.0}]] {
VDD    vdda 0 {vdd}
XBIAS  vdda 0 0 ibdet ibbb ibcmp itrim biasok 0 bw_bias
VRF    source 0 @HALF@
RSRC   source rfout 1.6k
XDET   vdda 0 rfout envp_det envn ibdet bw_envdet
VX     envp envp_det PWL(0 0 200n 0 210n 2m 1200n 2m 1210n 0 2200n 0 2400n -4m 22.4u 200m)
XBB    vdda 0 envp envn bbp bbn ibbb 0 bw_bbamp
XCMP   vdda vdda 0 bbp bbn vdda 0 0 0 0 0 0 cmp ibcmp itrim bw_comp
.control
save v(envp) v(envn) v(bbp) v(bbn)
tran 2n 22.4u 0 10n
let x = v(envp) - v(envn)
let y = v(bbp) - v(bbn)
let cm = (v(bbp) + v(bbn))/2
meas tran cm_out avg cm from=100n to=200n
meas tran cm_in avg v(envn) from=100n to=200n
meas tran x_before avg x from=100n to=200n
meas tran y_before avg y from=100n to=200n
meas tran y_on avg y from=1000n to=1200n
meas tran x_on avg x from=1000n to=1200n
meas tran y_after avg y from=2000n to=2200n
let rise_level = (y_before + y_on)/2
let fall_level = (y_on + y_after)/2
meas tran t_rise when y = rise_level rise=1 from=200n to=1200n
meas tran t_fall when y = fall_level fall=1 from=1200n to=2200n
let delay_rise = t_rise - 205n
let delay_fall = t_fall - 1205n
let step_out = y_on - y_before
let step_in = x_on - x_before
let late_rise = y_on - y
let late_fall = y - y_after
meas tran area_rise integ late_rise from=205n to=705n
meas tran area_fall integ late_fall from=1205n to=1705n
let settle_rise = area_rise/step_out
let settle_fall = area_fall/step_out
wrdata @CURVE@ x y
echo "cm_out = $&cm_out"
echo "cm_in = $&cm_in"
echo "x_before = $&x_before"
echo "y_before = $&y_before"
echo "step_out = $&step_out"
echo "step_in = $&step_in"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "settle_rise = $&settle_rise"
echo "settle_fall = $&settle_fall"
.endc
}]
    set figures [run $bench baseband "baseband amplifier step and ramp" $body \
        {cm_out cm_in x_before y_before step_out step_in delay_rise delay_fall settle_rise settle_fall}]
    dict with figures {}

    # Ramp relative to the quiet point
    set channel [open $curve]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set xs {}
    set ys {}
    foreach row $rows {
        if {[llength $row] != 4 || ![string is double -strict [lindex $row 0]]
                || ![string is double -strict [lindex $row 1]]
                || ![string is double -strict [lindex $row 3]]} {
            stop $bench "baseband_curve.txt: unreadable row '$row'"
        }
        if {[lindex $row 0] < 2.5e-6} {
            continue
        }
        set x [expr {[lindex $row 1] - $x_before}]
        if {[llength $xs] && $x <= [lindex $xs end]} {
            continue
        }
        lappend xs $x
        lappend ys [expr {[lindex $row 3] - $y_before}]
    }
    if {[llength $xs] < 100 || [lindex $xs 0] > -1.5e-3 || [lindex $xs end] < 0.15} {
        stop $bench "baseband_curve.txt: the ramp holds [llength $xs] points from [lindex $xs 0] to [lindex $xs end] V"
    }

    if {$step_in <= 0 || $step_out <= 0} {
        stop $bench "baseband step of $step_in V in and $step_out V out"
    }
    set gain [expr {$step_out/$step_in}]

    # Knee through the top of the ramp and the point where the straight
    # line meets the top
    set lag [envelope::interpolate $ys $xs 0.0]
    set xs [lmap x $xs {expr {$x - $lag}}]
    set x_top [lindex $xs end]
    set y_top [lindex $ys end]
    set x_knee [expr {$y_top/$gain}]
    set y_knee [envelope::interpolate $xs $ys $x_knee]
    if {[catch {envelope::fit_knee $gain $x_top $y_top $x_knee $y_knee} knee]} {
        stop $bench $knee
    }
    lassign $knee swing sharpness

    if {$delay_rise <= 0 || $delay_fall <= 0} {
        stop $bench "baseband delays $delay_rise and $delay_fall are not positive"
    }
    dict create gain $gain swing $swing knee $sharpness \
        tau_bb [expr {$delay_rise/log(2.0)}] stretch [expr {$delay_fall - $delay_rise}] \
        cm_out $cm_out cm_in $cm_in series_share [expr {$step_in/2e-3}] \
        settle_rise $settle_rise settle_fall $settle_fall
}

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

# Toggle points from ramps of the differential input, up and then down in
# each window: code 16 with SEARCH and THREN low, with THREN high and with
# SEARCH high, then codes 0 and 31. The mean of the two crossings cancels
# the comparator's delay and any hysteresis. The circuit takes the ramp at
# node difference and the logic at trim4 to trim0, search and thren, and
# decides at cmp. The time step is at most step.
proc fit::toggles {bench name title circuit control step} {
    variable vdd
    set half [expr {$vdd/2.0}]
    set window 10e-6
    set cases {
        centre    {1 0 0 0 0 0 0} 0.02
        threshold {1 0 0 0 0 0 1} 0.02
        search    {1 0 0 0 0 1 0} 0.02
        low       {0 0 0 0 0 0 0} 0.14
        high      {1 1 1 1 1 0 0} 0.14
    }
    set ramp "0 0"
    set logic [dict create]
    set measures ""
    set names {}
    set start 0.0
    foreach {case bits span} $cases {
        set middle [expr {$start + $window/2}]
        set finish [expr {$start + $window}]
        append ramp [format " %.6g %.6g %.6g %.6g %.6g %.6g" [expr {$start + 1e-9}] -$span \
            $middle $span $finish -$span]
        foreach source {VT4 VT3 VT2 VT1 VT0 VS VTH} bit $bits {
            dict lappend logic $source [format "%.6g %g %.6g %g" $start [expr {$bit*$vdd}] \
                [expr {$finish - 2e-9}] [expr {$bit*$vdd}]]
        }
        append measures [string map [list @N@ $case @S@ [expr {$start + 0.5e-6}] @M@ $middle \
            @F@ $finish @HALF@ $half @LOW@ [expr {0.1*$vdd}] @TOP@ [expr {0.9*$vdd}]] {
meas tran t_up_@N@ when v(cmp) = @HALF@ rise=1 from=@S@ to=@M@
meas tran t_down_@N@ when v(cmp) = @HALF@ fall=1 from=@M@ to=@F@
meas tran t_low_@N@ when v(cmp) = @LOW@ rise=1 from=@S@ to=@M@
meas tran t_top_@N@ when v(cmp) = @TOP@ rise=1 from=@S@ to=@M@
meas tran d_up_@N@ find difference at=t_up_@N@
meas tran d_down_@N@ find difference at=t_down_@N@
meas tran d_low_@N@ find difference at=t_low_@N@
meas tran d_top_@N@ find difference at=t_top_@N@
let toggle = (d_up_@N@ + d_down_@N@)/2
let width = abs(d_top_@N@ - d_low_@N@)
echo "toggle_@N@ = $&toggle"
echo "width_@N@ = $&width"
}]
        lappend names toggle_$case width_$case
        set start $finish
    }
    set sources ""
    dict for {source points} $logic {
        set net [dict get {VT4 trim4 VT3 trim3 VT2 trim2 VT1 trim1 VT0 trim0 VS search VTH thren} $source]
        append sources "$source $net 0 PWL([join $points])\n"
    }
    set body [string map [list @RAMP@ $ramp @SOURCES@ $sources @CIRCUIT@ $circuit \
        @CONTROL@ $control @MEASURES@ $measures @STOP@ $start @STEP@ $step] {
VD     difference 0 PWL(@RAMP@)
@SOURCES@@CIRCUIT@
.control
@CONTROL@
save v(cmp) v(difference)
tran 5n @STOP@ 0 @STEP@
let difference = v(difference)
@MEASURES@
.endc
}]
    run $bench $name $title $body $names
}

# Transistor comparator, its inputs about the amplifier's output common
# mode through 1 kohm each
proc fit::comparator {bench cm_out} {
    set circuit [string map [list @CM@ $cm_out] {
VDD    vdda 0 {vdd}
XBIAS  vdda 0 0 0 ibbb ibcmp itrim biasok 0 bw_bias
VCM    cm 0 @CM@
BP     bbp_source 0 V = v(cm) + v(difference)/2
BN     bbn_source 0 V = v(cm) - v(difference)/2
RP     bbp_source bbp 1k
RN     bbn_source bbn 1k
XCMP   vdda vdda 0 bbp bbn trim4 trim3 trim2 trim1 trim0 search thren cmp ibcmp itrim bw_comp
}]
    set figures [toggles $bench comparator "comparator toggle points" $circuit "" 20e-9]
    dict with figures {}

    # The model's law takes the trip as rising with the code, THREN raising
    # it and SEARCH lowering it. A sign the other way, or a code 16 that
    # lies off the line through codes 0 and 31, stops the fit.
    set threshold [expr {$toggle_threshold - $toggle_centre}]
    set search_step [expr {$toggle_centre - $toggle_search}]
    set step [expr {($toggle_high - $toggle_low)/31.0}]
    if {$threshold <= 0 || $step <= 0 || $search_step <= 0} {
        stop $bench "comparator threshold $threshold V, SEARCH step $search_step V and trim step $step V at its input"
    }
    set centre_miss [expr {$toggle_centre - ($toggle_low + 16*$step)}]
    if {abs($centre_miss) > 0.25*$step} {
        stop $bench "code 16 toggles [expr {$centre_miss/$step}] steps off the line through codes 0 and 31"
    }
    set width [expr {max($width_centre, $width_threshold)}]
    dict merge $figures [dict create threshold $threshold trim_step $step search_step $search_step \
        softness [expr {max($width, 1e-5)/log(9.0)}] centre $toggle_centre centre_miss $centre_miss]
}

# The model's comparator through the same ramps, its offset at the
# transistor comparator's toggle at code 16. The ramp enters at the noise
# input, which adds to the quiet baseband at the comparator. Every toggle
# must land within 0.3 of a step of the transistor's, which leaves room for
# the major carry's own error (up to 0.25 step, above) while a sign of the
# trim, SEARCH or THREN that the model takes the other way, a miss of one
# step or more, stops the fit.
# The model switches within a few tens of microvolts, so its time step is
# short enough that the ramp moves under 0.1 mV in one.
proc fit::model_toggles {bench parameters} {
    variable osdi
    set circuit [string map [list @CARD@ [card chain $parameters [dict get $parameters centre]]] {
@CARD@
VAV    vav 0 0
BNOISE noise 0 V = v(difference)
NCHAIN vav noise env bb cmp trim4 trim3 trim2 trim1 trim0 search thren chain
}]
    set figures [toggles $bench model_toggles "model comparator toggle points" $circuit "pre_osdi $osdi" 1e-9]
    set step [dict get $parameters trim_step]
    set worst 0.0
    foreach case {centre threshold search low high} {
        set miss [expr {[dict get $figures toggle_$case] - [dict get $parameters toggle_$case]}]
        if {abs($miss) > abs($worst)} {
            set worst $miss
        }
    }
    if {abs($worst) > 0.3*$step} {
        stop $bench "the model's comparator toggles [expr {$worst/$step}] steps from the transistor's"
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Transistor chain
# ------------------------------------------------------------------------------

# Logic inputs held at code 16, SEARCH low and THREN high
proc fit::held {} {
    return {
VT4    trim4 0 {vdd}
VT3    trim3 0 0
VT2    trim2 0 0
VT1    trim1 0 0
VT0    trim0 0 0
VS     search 0 0
VTH    thren 0 {vdd}
}
}

# The whole front end with the logic inputs held, fed from the node carrier
# through 50 ohm and the match, with 1 nH in the RF stage's ground return
proc fit::chain {} {
    set deck [held]
    append deck {
.include @ROOT@/netlist/bw_afe.spice
.include @ROOT@/benches/match_network.spice
.include @ROOT@/benches/rf_pad.spice
VDD    vdd 0 {vdd}
VPD    pd_source 0 0
RPD    pd_source pd 1k
VRI    readyi 0 0
VDI    douti 0 0
VWI    wakei 0 0
XAFE   vdd 0 vssrf rfin pd biasok cmp trim4 trim3 trim2 trim1 trim0 search thren
+      readyi douti wakei ready dout wake vddd bw_afe
CRDY   ready 0 1p
CDO    dout 0 1p
CWK    wake 0 1p
LGND   vssrf 0 1n
RSRC   carrier port 50
XMATCH port rfin match_network
XPAD   rfin vdd 0 rf_pad
}
    return $deck
}

# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

# The die's trip point at code 16, SEARCH and THREN low, is offset (V at
# the comparator input). The fitted comparator's own toggle at code 16
# is not used: the model places the trip where the bench puts it.
proc fit::card {name parameters offset} {
    set card ".model $name bleepwake_chain vdd=$fit::vdd offset=$offset"
    foreach key {front_gain_db n_ut load tau_det tau_det_fall gain swing knee tau_bb stretch
                 trim_step search_step threshold softness} {
        append card "\n+ $key=[dict get $parameters $key]"
    }
    return $card
}

proc fit::print {parameters} {
    foreach {key unit scale} {
        front_gain_db dB 1 n_ut mV 1e3 load "" 1 tau_det ns 1e9 tau_det_fall ns 1e9
        gain "" 1 swing mV 1e3 knee "" 1 tau_bb ns 1e9 stretch ns 1e9
        series_share "" 1 threshold mV 1e3 trim_step mV 1e3 search_step mV 1e3 softness uV 1e6
        centre mV 1e3 centre_miss mV 1e3 model_toggle_miss mV 1e3
    } {
        set suffix [string tolower $unit]
        set label [expr {$unit eq "" || [string match *_$suffix $key] ? "fit_$key" : "fit_${key}_$suffix"}]
        puts [format "%s = %.5g" $label [expr {[dict get $parameters $key]*$scale}]]
    }
}

# All block fits at the bench's corner, in one dictionary
proc fit::all {bench} {
    inputs $bench
    set parameters [dict create front_gain_db [front $bench]]
    set parameters [dict merge $parameters [baseband $bench]]
    set parameters [dict merge $parameters [detector $bench [dict get $parameters front_gain_db] $parameters]]
    set parameters [dict merge $parameters [comparator $bench [dict get $parameters cm_out]]]
    dict set parameters model_toggle_miss [model_toggles $bench $parameters]
    return $parameters
}
