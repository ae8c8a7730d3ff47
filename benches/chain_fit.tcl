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

# ------------------------------------------------------------------------------
# Front gain
# ------------------------------------------------------------------------------

# Available port voltage to the detector input at the carrier, with the
# match, the RF stage's 1 nH ground return and the detector loaded as the
# amplifier loads it
proc fit::front {bench} {
    set body {
.include @ROOT@/benches/match_network.spice
VDD    vdda 0 {vdd}
XBIAS  vdda 0 iblna ibdet 0 0 0 biasok bw_bias
VANT   antenna 0 dc 0 ac 2
RANT   antenna port 50
XMATCH port rfin match_network
XLNA   vdda vssrf rfin rfout iblna 0 bw_lna
LGND   vssrf 0 1n
XDET   vdda 0 rfout envp envn ibdet bw_envdet
XRINP  sum envp 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
XRINN  sum envn 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
.control
save v(rfout)
ac lin 1 915meg 915meg
let front = vdb(rfout)
echo "front_gain_db = $&front[0]"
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
# source to RFOUT, so the two levels land near their aim.
proc fit::detector {bench front_gain_db} {
    variable vdd
    set aim_a [expr {10**($front_gain_db/20.0)*[envelope::available_peak -45]}]
    set aim_b [expr {10**($front_gain_db/20.0)*[envelope::available_peak -35]}]
    set body [string map [list @AIMA@ $aim_a @AIMB@ $aim_b @HALF@ [expr {$vdd/2.0}]] {
VDD    vdda 0 {vdd}
XBIAS  vdda 0 0 ibdet 0 0 0 biasok bw_bias
VLEVA  level_a 0 1
VLEVB  level_b 0 1
VONA   on_a 0 PWL(0 0 0.1u 0 0.11u 1 0.6u 1 0.61u 0)
VONB   on_b 0 PWL(0 0 0.9u 0 0.91u 1 1.4u 1)
BRF    carrier 0 V = (v(level_a)*v(on_a) + v(level_b)*v(on_b)) * sin(2*pi*915e6*time)
VAC    source carrier dc @HALF@ ac 1
RSRC   source rfout 1.9k
XDET   vdda 0 rfout envp envn ibdet bw_envdet
XRINP  sum envp 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
XRINN  sum envn 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
.option reltol=1e-5
.control
save v(rfout) v(envp) v(envn)
ac lin 1 915meg 915meg
let divider = mag(v(rfout))
let drive_a = @AIMA@/divider[0]
let drive_b = @AIMB@/divider[0]
alter VLEVA dc = $&drive_a
alter VLEVB dc = $&drive_b
tran 0.1n 1.4u 0 0.1n
let env = v(envp) - v(envn)
meas tran e_quiet avg env from=50n to=100n
meas tran e_a avg env from=450n to=600n
meas tran e_gap avg env from=820n to=900n
meas tran e_b avg env from=1250n to=1400n
meas tran rf_a pp v(rfout) from=450n to=600n
meas tran rf_b pp v(rfout) from=1250n to=1400n
let step_a = e_a - e_quiet
let step_b = e_b - e_gap
let amplitude_a = rf_a/2
let amplitude_b = rf_b/2
let rise_level = e_quiet + 0.5*step_a
let fall_level = e_quiet + 0.5*step_a
meas tran t_rise when env = rise_level rise=1 from=100n to=600n
meas tran t_fall when env = fall_level fall=1 from=600n to=900n
let delay_rise = t_rise - 105n
let delay_fall = t_fall - 605n
echo "amplitude_a = $&amplitude_a"
echo "amplitude_b = $&amplitude_b"
echo "step_a = $&step_a"
echo "step_b = $&step_b"
echo "recovered = $&e_gap"
echo "quiet = $&e_quiet"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
.endc
}]
    set figures [run $bench detector "detector law at two carrier levels" $body \
        {amplitude_a amplitude_b step_a step_b recovered quiet delay_rise delay_fall}]
    dict with figures {}
    if {abs($recovered - $quiet) > 0.1*$step_a} {
        stop $bench "detector output did not recover between the levels ($quiet V before, $recovered V after)"
    }
    if {[catch {envelope::fit_law $amplitude_a $step_a $amplitude_b $step_b} law]} {
        stop $bench $law
    }
    lassign $law n_ut load
    if {$delay_rise <= 0 || $delay_fall <= 0} {
        stop $bench "detector delays $delay_rise and $delay_fall are not positive"
    }
    # The model's detector is first order, so a half-step delay is tau ln 2
    dict create n_ut $n_ut load $load tau_det [expr {$delay_rise/log(2.0)}] \
        tau_det_fall [expr {$delay_fall/log(2.0)}] \
        amplitude_a $amplitude_a step_a $step_a amplitude_b $amplitude_b step_b $step_b
}

# ------------------------------------------------------------------------------
# Baseband amplifier
# ------------------------------------------------------------------------------

# Fed by the quiet detector with a source in series with ENVP, as the
# envelope moves ENVP alone, and loaded by the comparator at code 16. A DC
# sweep gives the gain at the pins and the compression, a 2 mV step the
# pole and the stretch at half of the step.
proc fit::baseband {bench} {
    variable folder
    variable vdd
    set curve [file join $folder baseband_curve.txt]
    set body [string map [list @CURVE@ $curve @HALF@ [expr {$vdd/2.0}]] {
VDD    vdda 0 {vdd}
XBIAS  vdda 0 0 ibdet ibbb ibcmp itrim biasok bw_bias
VRF    source 0 @HALF@
RSRC   source rfout 1.9k
XDET   vdda 0 rfout envp_det envn ibdet bw_envdet
VX     envp envp_det dc 0 PWL(0 0 200n 0 210n 2m 1200n 2m 1210n 0)
XBB    vdda 0 envp envn bbp bbn ibbb bw_bbamp
XCMP   vdda vdda 0 bbp bbn vdda 0 0 0 0 0 0 cmp ibcmp itrim bw_comp
.control
save v(envp) v(envn) v(bbp) v(bbn)
dc VX -4m 200m 0.25m
let x = v(envp) - v(envn)
let y = v(bbp) - v(bbn)
let cm = (v(bbp) + v(bbn))/2
meas dc cm_out find cm at=0
meas dc cm_in find v(envn) at=0
wrdata @CURVE@ x y
echo "cm_out = $&cm_out"
echo "cm_in = $&cm_in"

tran 1n 2.2u 0 2n
let y = v(bbp) - v(bbn)
meas tran y_before avg y from=100n to=200n
meas tran y_on avg y from=1000n to=1200n
meas tran y_after avg y from=2000n to=2200n
let rise_level = (y_before + y_on)/2
let fall_level = (y_on + y_after)/2
meas tran t_rise when y = rise_level rise=1 from=200n to=1200n
meas tran t_fall when y = fall_level fall=1 from=1200n to=2200n
let delay_rise = t_rise - 205n
let delay_fall = t_fall - 1205n
let step_out = y_on - y_before
echo "step_out = $&step_out"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
.endc
}]
    set figures [run $bench baseband "baseband amplifier curve and step" $body \
        {cm_out cm_in step_out delay_rise delay_fall}]
    dict with figures {}

    # Curve relative to the zero-input point
    set channel [open $curve]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set xs {}
    set ys {}
    foreach row $rows {
        if {[llength $row] != 4 || ![string is double -strict [lindex $row 1]]
                || ![string is double -strict [lindex $row 3]]} {
            stop $bench "baseband_curve.txt: unreadable row '$row'"
        }
        lappend sweep [lindex $row 0]
        lappend xs [lindex $row 1]
        lappend ys [lindex $row 3]
    }
    if {[llength $xs] < 100} {
        stop $bench "baseband_curve.txt holds [llength $xs] points"
    }
    set x0 [envelope::interpolate $sweep $xs 0.0]
    set y0 [envelope::interpolate $sweep $ys 0.0]
    set xs [lmap x $xs {expr {$x - $x0}}]
    set ys [lmap y $ys {expr {$y - $y0}}]
    foreach x $xs {
        if {[info exists last] && $x <= $last} {
            stop $bench "the amplifier's input does not rise with the sweep"
        }
        set last $x
    }

    # Gain between -1 and +1 mV at the pins, then the knee through the top
    # of the sweep and the point where the straight line meets the top
    set gain [expr {([envelope::interpolate $xs $ys 1e-3] - [envelope::interpolate $xs $ys -1e-3])/2e-3}]
    set x_top [lindex $xs end]
    set y_top [lindex $ys end]
    set x_knee [expr {$y_top/$gain}]
    set y_knee [envelope::interpolate $xs $ys $x_knee]
    if {[catch {envelope::fit_knee $gain $x_top $y_top $x_knee $y_knee} knee]} {
        stop $bench $knee
    }
    lassign $knee swing sharpness

    if {$step_out <= 0 || $delay_rise <= 0 || $delay_fall <= 0} {
        stop $bench "baseband step of $step_out V with delays $delay_rise and $delay_fall"
    }
    dict create gain $gain swing $swing knee $sharpness \
        tau_bb [expr {$delay_rise/log(2.0)}] stretch [expr {$delay_fall - $delay_rise}] \
        cm_out $cm_out cm_in $cm_in
}

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

# Toggle points from DC sweeps up and down of the differential input about
# the amplifier's output common mode: code 16 with THREN low and high, then
# codes 0 and 31. The mean of the two directions cancels any hysteresis.
proc fit::comparator {bench cm_out} {
    variable vdd
    set half [expr {$vdd/2.0}]
    set cases {
        centre    {1 0 0 0 0 0} 40m 0.1m
        threshold {1 0 0 0 0 1} 40m 0.1m
        low       {0 0 0 0 0 0} 140m 0.5m
        high      {1 1 1 1 1 0} 140m 0.5m
    }
    set sweeps ""
    set names {}
    foreach {name bits span step} $cases {
        set alters ""
        foreach source {VT4 VT3 VT2 VT1 VT0 VTH} bit $bits {
            append alters "alter $source dc = [expr {$bit ? $vdd : 0}]\n"
        }
        append sweeps [string map [list @ALTERS@ $alters @SPAN@ $span @STEP@ $step @N@ $name @HALF@ $half] {
@ALTERS@dc VD -@SPAN@ @SPAN@ @STEP@
meas dc up_@N@ when v(cmp) = @HALF@ rise=1
meas dc low_@N@ when v(cmp) = @LOW@ rise=1
meas dc top_@N@ when v(cmp) = @TOP@ rise=1
dc VD @SPAN@ -@SPAN@ -@STEP@
meas dc down_@N@ when v(cmp) = @HALF@ fall=1
let toggle = (up_@N@ + down_@N@)/2
let width = abs(top_@N@ - low_@N@)
echo "toggle_@N@ = $&toggle"
echo "width_@N@ = $&width"
}]
        lappend names toggle_$name width_$name
    }
    set body [string map [list @CM@ $cm_out @SWEEPS@ $sweeps] {
VDD    vdda 0 {vdd}
XBIAS  vdda 0 0 0 ibbb ibcmp itrim biasok bw_bias
VCM    cm 0 @CM@
VD     difference 0 0
BP     bbp_source 0 V = v(cm) + v(difference)/2
BN     bbn_source 0 V = v(cm) - v(difference)/2
RP     bbp_source bbp 1k
RN     bbn_source bbn 1k
VT4    trim4 0 0
VT3    trim3 0 0
VT2    trim2 0 0
VT1    trim1 0 0
VT0    trim0 0 0
VS     search 0 0
VTH    thren 0 0
XCMP   vdda vdda 0 bbp bbn trim4 trim3 trim2 trim1 trim0 search thren cmp ibcmp itrim bw_comp
.control
save v(cmp)
@SWEEPS@
.endc
}]
    set figures [run $bench comparator "comparator toggle points" $body $names]
    dict with figures {}
    set threshold [expr {$toggle_threshold - $toggle_centre}]
    set step [expr {($toggle_high - $toggle_low)/31.0}]
    if {$threshold <= 0 || $step <= 0} {
        stop $bench "comparator threshold $threshold V and trim step $step V at its input"
    }
    set width [expr {max($width_centre, $width_threshold)}]
    # A transition narrower than the sweep step reads as one step wide
    dict create threshold $threshold trim_step $step \
        softness [expr {max($width, 1e-5)/(2.0*atanh(0.8))}] offset $toggle_centre
}

# ------------------------------------------------------------------------------
# Transistor chain
# ------------------------------------------------------------------------------

# The whole front end with the logic inputs held at code 16, SEARCH low and
# THREN high, fed from the node carrier through 50 ohm and the match, with
# 1 nH in the RF stage's ground return
proc fit::chain {} {
    return {
.include @ROOT@/netlist/bw_afe.spice
.include @ROOT@/benches/match_network.spice
VDD    vdd 0 {vdd}
VPD    pd_source 0 0
RPD    pd_source pd 1k
VT4    trim4 0 {vdd}
VT3    trim3 0 0
VT2    trim2 0 0
VT1    trim1 0 0
VT0    trim0 0 0
VS     search 0 0
VTH    thren 0 {vdd}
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
}
}

# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

proc fit::card {name parameters} {
    set card ".model $name bleepwake_chain vdd=$fit::vdd"
    foreach key {front_gain_db n_ut load tau_det tau_det_fall gain swing knee tau_bb stretch
                 threshold trim_step softness} {
        append card "\n+ $key=[dict get $parameters $key]"
    }
    return $card
}

proc fit::print {parameters} {
    foreach {key unit scale} {
        front_gain_db dB 1 n_ut mV 1e3 load "" 1 tau_det ns 1e9 tau_det_fall ns 1e9
        gain "" 1 swing mV 1e3 knee "" 1 tau_bb ns 1e9 stretch ns 1e9
        threshold mV 1e3 trim_step mV 1e3 softness uV 1e6
    } {
        set label [expr {$unit eq "" ? "fit_$key" : "fit_${key}_[string map {uV uv mV mv} $unit]"}]
        puts [format "%s = %.5g" $label [expr {[dict get $parameters $key]*$scale}]]
    }
}

# All block fits at the bench's corner, in one dictionary
proc fit::all {bench} {
    inputs $bench
    set parameters [dict create front_gain_db [front $bench]]
    set parameters [dict merge $parameters [detector $bench [dict get $parameters front_gain_db]]]
    set parameters [dict merge $parameters [baseband $bench]]
    set parameters [dict merge $parameters [comparator $bench [dict get $parameters cm_out]]]
    return $parameters
}
