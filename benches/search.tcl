# ==============================================================================
# search.tcl           trim search under the chain's noise, on the model
# ==============================================================================

source [file join [pwd] benches chain_fit.tcl]

# Residual limits at ENVP, noise records and searches
set residual_aim 0.18e-3
set residual_max 0.25e-3
set records      20
set count        32768
set dt           6.25e-9
set f_high       10e6
set f_top        1e9
set seed         7
set f_clk        4e6
set t_reset      0.5e-6
set cycle        15e-6
set span         [expr {$count*$dt}]
set f_low        [expr {1.0/$span}]
set per_record   [expr {int(($span - $t_reset)/$cycle)}]
set root         [pwd]

set shell [file join $root build shell bw_ctrl_shell.so]
if {![file readable $shell]} {
    fit::stop search "$shell is missing, run make shell first"
}

# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

set parameters [fit::all search]
fit::print $parameters
set gain [dict get $parameters gain]
set step [dict get $parameters trim_step]

# ------------------------------------------------------------------------------
# Comparator first stage
# ------------------------------------------------------------------------------

# Gain from the comparator input to its first stage's load nodes, at code
# 16 with SEARCH high, near the trip point
set deck [string map [list @CM@ [dict get $parameters cm_out] @DIFF@ [dict get $parameters centre]] {
VDD    vdda 0 {vdd}
XBIAS  vdda 0 0 0 ibbb ibcmp itrim biasok 0 bw_bias
VCM    cm 0 @CM@
VDIFF  difference 0 dc @DIFF@ ac 1
BP     bbp_source 0 V = v(cm) + v(difference)/2
BN     bbn_source 0 V = v(cm) - v(difference)/2
RP     bbp_source bbp 1k
RN     bbn_source bbn 1k
XCMP   vdda vdda 0 bbp bbn trim4 trim3 trim2 trim1 trim0 search thren cmp ibcmp itrim bw_comp
VT4    trim4 0 {vdd}
VT3    trim3 0 0
VT2    trim2 0 0
VT1    trim1 0 0
VT0    trim0 0 0
VS     search 0 {vdd}
VTH    thren 0 0
.control
save v(xcmp.la) v(xcmp.lb)
ac dec 10 1k 1g
let stage = vm(xcmp.la, xcmp.lb)
meas ac stage_low find stage at=10k
meas ac stage_10m find stage at=10meg
meas ac stage_100m find stage at=100meg
echo "stage_low = $&stage_low"
echo "stage_10m = $&stage_10m"
echo "stage_100m = $&stage_100m"
.endc
}]
set stage [fit::run search stage "comparator first-stage gain" $deck {stage_low stage_10m stage_100m}]
set stage_low [dict get $stage stage_low]
puts [format "stage_gain_low = %.4g" $stage_low]
puts [format "stage_gain_10mhz = %.4g" [dict get $stage stage_10m]]
puts [format "stage_gain_100mhz = %.4g" [dict get $stage stage_100m]]

# ------------------------------------------------------------------------------
# Noise at the decision
# ------------------------------------------------------------------------------

# The chain at its operating point during the search: carrier off, code
# 16, SEARCH high, THREN low. The noise is taken at the comparator's
# first-stage load nodes and referred to its input by the stage's
# low-frequency gain, so it holds the comparator's own devices and the
# stage's pole. The band above the records' top is printed apart.
set held [string map [list "VS     search 0 0" "VS     search 0 {vdd}" "VTH    thren 0 {vdd}" "VTH    thren 0 0"] \
    [fit::held]]
if {![string match "*search 0 {vdd}*" $held] || ![string match "*thren 0 0*" $held]} {
    fit::stop search "the held logic levels of chain_fit.tcl have changed"
}
set input_file [file join $fit::folder noise_input.txt]
set stage_file [file join $fit::folder noise_stage.txt]
set listen_file [file join $fit::folder noise_listen.txt]
set chain [string map [list [fit::held] $held] [fit::chain]]
set deck "$chain[string map [list @INPUT@ $input_file @STAGE@ $stage_file @LISTEN@ $listen_file \
    @TOP@ $f_top @VDD@ $fit::vdd] {
VANT   carrier 0 dc 0 ac 1
.option sparse
.control
noise v(xafe.bbp, xafe.bbn) VANT dec 10 1k @TOP@
setplot noise1
wrdata @INPUT@ onoise_spectrum
noise v(xafe.xcmp.la, xafe.xcmp.lb) VANT dec 10 1k @TOP@
setplot noise3
wrdata @STAGE@ onoise_spectrum
alter vs dc = 0
alter vth dc = @VDD@
noise v(xafe.xcmp.la, xafe.xcmp.lb) VANT dec 10 1k @TOP@
setplot noise5
wrdata @LISTEN@ onoise_spectrum
echo "noise_runs = 3"
.endc
}]"
fit::run search noise "chain noise during the search and while listening" $deck noise_runs

lassign [fit::spectrum search $input_file] input_f input_d
lassign [fit::spectrum search $stage_file] stage_f stage_d
set referred_d [lmap d $stage_d {expr {$d/$stage_low}}]
set sigma_input [expr {[envelope::band_rms $input_f $input_d $span $f_low $f_high]/$gain}]
set sigma [expr {[envelope::band_rms $stage_f $referred_d $span $f_low $f_high]/$gain}]
# above the records' top in bins of 1 MHz
set sigma_above [expr {[envelope::band_rms $stage_f $referred_d 1e-6 $f_high $f_top]/$gain}]
puts [format "noise_input_envp_uv = %.4g" [expr {$sigma_input*1e6}]]
puts [format "noise_search_envp_uv = %.4g" [expr {$sigma*1e6}]]
puts [format "noise_above_band_envp_uv = %.4g" [expr {$sigma_above*1e6}]]

# The same while listening, for the sens bench's records, which stop at
# the same top
lassign [fit::spectrum search $listen_file] listen_f listen_d
set listen_d [lmap d $listen_d {expr {$d/$stage_low}}]
puts [format "noise_listen_envp_uv = %.4g" \
    [expr {[envelope::band_rms $listen_f $listen_d $span $f_low $f_high]/$gain*1e6}]]
puts [format "noise_listen_above_band_envp_uv = %.4g" \
    [expr {[envelope::band_rms $listen_f $listen_d 1e-6 $f_high $f_top]/$gain*1e6}]]

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

# One run a record, with one controller, since a second d_cosim instance of
# the controller's library crashes ngspice. The controller is reset every
# cycle and searches again on the next stretch of the record. Each search
# has its own die offset, added to the record, spread evenly over 15
# steps either side of code 16 by a golden-ratio sequence.
set samples [envelope::noise_records $stage_f $referred_d $count $dt $f_low $f_high $seed $records]
set vdd $fit::vdd
set half [expr {$vdd/2.0}]
set golden [expr {(sqrt(5.0) - 1.0)/2.0}]
set reset "0 0"
for {set k 0} {$k < $per_record} {incr k} {
    set start [expr {$k*$cycle}]
    append reset [format " %.6e 0 %.6e %g %.6e %g %.6e 0" [expr {$start + $t_reset}] \
        [expr {$start + $t_reset + 20e-9}] $vdd [expr {$start + $cycle - 20e-9}] $vdd [expr {$start + $cycle}]]
}

set residuals {}
set index 0
for {set record 1} {$record <= $records} {incr record} {
    set offsets {}
    for {set k 0} {$k < $per_record} {incr k} {
        set u [expr {fmod(($index + 0.5)*$golden, 1.0)}]
        lappend offsets [expr {(30.0*$u - 15.0)*$step}]
        incr index
    }
    set path [file join $fit::folder record$record.txt]
    set channel [open $path w]
    set noise [lindex $samples [expr {$record - 1}]]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i*$dt}]
        set k [expr {min(int($t/$cycle), $per_record - 1)}]
        puts $channel [format "%.6e %.5e" $t [expr {[lindex $noise $i] - [lindex $offsets $k]}]]
    }
    close $channel

    set codes_file [file join $fit::folder codes$record.txt]
    set deck [string map [list @CARD@ [fit::card die $parameters 0.0] @OSDI@ $fit::osdi \
        @SHELL@ $shell @VDD@ $vdd @HALF@ $half @PERIOD@ [expr {1.0/$f_clk}] @RESET@ $reset \
        @FILE@ $path @CODES@ $codes_file @STOP@ [expr {$per_record*$cycle}] @STEP@ [expr {2*$dt}]] {
@CARD@
VAV    vav 0 0
ANOISE %vd([noise 0]) noise_record
.model noise_record filesource (file="@FILE@" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
NCHAIN vav noise env bb cmp trim4 trim3 trim2 trim1 trim0 search thren die

.param period = @PERIOD@
VCLK   clk 0 PULSE(0 @VDD@ {period/2} 2n 2n {period/2 - 2n} {period})
VRST   rst 0 PWL(@RESET@)

.model bw_ctrl_shell d_cosim simulation="@SHELL@"
.model bw_logic_in  adc_bridge in_low=@HALF@ in_high=@HALF@ rise_delay=100p fall_delay=100p
.model bw_logic_out dac_bridge out_low=0 out_high=@VDD@ out_undef=@HALF@ t_rise=1n t_fall=1n
AIN  [clk rst cmp] [clk_d rst_d cmp_d] bw_logic_in
ACTL [clk_d rst_d cmp_d]
+    [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    bw_ctrl_shell
AOUT [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d]
+    [trim4 trim3 trim2 trim1 trim0 search thren] bw_logic_out

.control
pre_osdi @OSDI@
set wr_singlescale
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(search) v(rst)
tran @PERIOD@ @STOP@ 0 @STEP@
linearize
wrdata @CODES@ v(rst) v(search) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
echo "search_runs = 1"
.endc
}]
    fit::run search search$record "controller around the model on noise record $record" $deck search_runs

    # The code is read one clock after SEARCH falls in each cycle
    set channel [open $codes_file]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set found {}
    set searching 0
    set k 0
    foreach row $rows {
        if {[llength $row] != 8} {
            fit::stop search "[file tail $codes_file]: a row holds [llength $row] values, not 8"
        }
        lassign $row t rst search_v
        if {$rst < $half} {
            if {$searching} {
                fit::stop search "record $record, cycle [expr {$k + 1}]: SEARCH still high at the next reset"
            }
            continue
        }
        if {$search_v > $half} {
            set searching 1
        } elseif {$searching} {
            set searching 0
            if {[catch {envelope::trim_code [lrange $row 3 7] $vdd} code]} {
                fit::stop search "record $record, cycle [expr {$k + 1}]: $code"
            }
            lappend found $code
            incr k
        }
    }
    if {[llength $found] != $per_record} {
        fit::stop search "record $record: [llength $found] searches ended, not $per_record"
    }
    foreach offset $offsets code $found {
        lappend residuals [expr {[envelope::residual $offset $step $code]/$gain}]
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set searches [llength $residuals]
set over_aim 0
set over_max 0
set worst 0.0
foreach residual $residuals {
    set size [expr {abs($residual)}]
    if {$size > $residual_aim} { incr over_aim }
    if {$size > $residual_max} { incr over_max }
    set worst [expr {max($worst, $size)}]
}
puts [format "every figure below is an estimate: %d searches of the controller around the envelope model, on %d seeded records of %.1f us shaped to the .noise spectrum at the comparator's first stage, %.1f kHz to %.0f MHz; flicker noise below %.1f kHz is missing" \
    $searches $records [expr {$span*1e6}] [expr {$f_low/1e3}] [expr {$f_high/1e6}] [expr {$f_low/1e3}]]
puts "searches = $searches"
puts "searches_over_aim = $over_aim"
puts "searches_over_max = $over_max"
puts [format "search_miss_share = %.4f" [expr {double($over_aim)/$searches}]]
puts [format "search_residual_worst_mv = %.4f" [expr {$worst*1e3}]]
puts [format "trim_step_envp_mv = %.4f" [expr {$step/$gain*1e3}]]
