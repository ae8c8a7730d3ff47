# ==============================================================================
# trim.tcl             offset trim search through the controller
# ==============================================================================

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Toggle voltages in the log are in volts at the trim bench's node; the
# figures are in millivolts there, and the carry is in steps.
proc figures {log} {
    foreach name {found_code toggle_found toggle_16 toggle_31 toggle_0 toggle_15} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "no '$name = number' in trim.log"
        }
        set figure($name) $value
    }
    set step [expr {($figure(toggle_31) - $figure(toggle_0))/31}]
    if {$step == 0} {
        error "codes 0 and 31 toggle at the same voltage"
    }
    return [dict create \
        found_code  [expr {int($figure(found_code))}] \
        residual_mv [format %.4f [expr {abs($figure(toggle_found))*1e3}]] \
        pretrim_mv  [format %.4f [expr {$figure(toggle_16)*1e3}]] \
        range_mv    [format %.4f [expr {($figure(toggle_31) - $figure(toggle_0))/2*1e3}]] \
        step_mv     [format %.4f [expr {$step*1e3}]] \
        carry_dnl   [format %.4f [expr {($figure(toggle_16) - $figure(toggle_15))/$step - 1}]]]
}

# Sourced by the tests for the figures alone
if {[info script] ne $::argv0} {
    return
}

set root   [pwd]
set folder $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $::env($name)]} {
        puts stderr "trim: $name ($::env($name)) cannot be read"
        exit 1
    }
}
set shell [file join $root build shell bw_ctrl_shell.so]
if {![file readable $shell]} {
    puts stderr "trim: $shell is missing, run make shell first"
    exit 1
}

# ------------------------------------------------------------------------------
# Mismatch scope
# ------------------------------------------------------------------------------

# BW_MISMATCH names the blocks that keep their mismatch, for the per-block
# share run. The others are wrapped in a subcircuit that sets the kit's
# mismatch_factor to 0. ngspice resolves a parameter in the innermost
# subcircuit that defines it, so the kit devices inside see the zero, and
# their AGAUSS draws are still taken in the same order, so each block keeps
# the draw it has in the full run of the same seed.
array set block {XPWR bw_pwr XBIAS bw_bias XLNA bw_lna XDET bw_envdet XBB bw_bbamp XCMP bw_comp}
set wrappers ""
if {[info exists ::env(BW_MISMATCH)] && $::env(BW_MISMATCH) ne "all"} {
    set channel [open $::env(SIGNOFF_NETLIST)]
    set cells [string map {"\n+" " "} [read $channel]]
    close $channel
    foreach name $::env(BW_MISMATCH) {
        if {$name ni {bw_pwr bw_bias bw_lna bw_envdet bw_bbamp bw_comp}} {
            puts stderr "trim: BW_MISMATCH names $name, which is not in the bench"
            exit 1
        }
    }
    foreach {instance cell} [array get block] {
        if {$cell in $::env(BW_MISMATCH)} {
            continue
        }
        if {![regexp -line -nocase "^\\.subckt $cell (.*)\$" $cells -> ports]} {
            puts stderr "trim: no .subckt $cell in $::env(SIGNOFF_NETLIST)"
            exit 1
        }
        append wrappers ".subckt ${cell}_matched $ports\n.param mismatch_factor=0\nX1 $ports $cell\n.ends\n"
        set block($instance) ${cell}_matched
    }
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The found code is held by bench multiplexers in front of the comparator's
# logic inputs, so the toggle voltages are taken in the same session and
# with the same mismatch draw as the search.
set deck [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
    @SHELL@ $shell @CORNER@ $corner @VDD@ $vdd @WRAPPERS@ $wrappers \
    @PWR@ $block(XPWR) @BIAS@ $block(XBIAS) @LNA@ $block(XLNA) @DET@ $block(XDET) \
    @BB@ $block(XBB) @CMP@ $block(XCMP) \
    @HALF@ [expr {$vdd/2.0}]] {* bleepwake offset trim search at @CORNER@
.include @HEADER@
.include @NETLIST@
@WRAPPERS@.model bw_ctrl_shell d_cosim simulation="@SHELL@"
.model bw_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bw_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------
* Supply, power-down and clock
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VPD  pd_s 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
RPD  pd_s pd 1k
VCLK clk_s 0 PULSE(0 {vdd} 0 2n 2n 123n 250n)
RCLK clk_s clk 100

* ------------------------------------------------------------------------------
* Receiver with the carrier off
* ------------------------------------------------------------------------------

XPWR  vdd 0 pd vdda vddd readyi douti wakei ready dout wake pdbias @PWR@
XBIAS vdda 0 iblna ibdet ibbb ibcmp itrim biasok pdbias @BIAS@
XLNA  vdda 0 rfin rfout iblna search @LNA@
RSRC  rfin 0 50
XDET  vdda 0 rfout envp_det envn ibdet @DET@
XBB   vdda 0 envp envn bbp bbn ibbb search @BB@
XCMP  vdda vddd 0 bbp bbn trim4 trim3 trim2 trim1 trim0 search thren cmp ibcmp itrim @CMP@
CRDY  ready 0 1p

* ------------------------------------------------------------------------------
* Controller and code multiplexers
* ------------------------------------------------------------------------------

AIN  [clk biasok cmp] [clk_d rst_n_d cmp_d] bw_logic_in
ACTL [clk_d rst_n_d cmp_d]
+    [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    bw_ctrl_shell
AOUT [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    [ctl4 ctl3 ctl2 ctl1 ctl0 ctls ctlt readyi douti wakei] bw_logic_out

* The search ends by t_found. The found code then stays on with SEARCH
* and THREN held low, and codes 16, 31, 0 and 15 follow, each for one
* window in which VX ramps up and down again. The mean of the two
* crossings cancels the comparator's delay and hysteresis. Codes 15 and
* 16 share their ramp, so the carry between them is read without the
* ramp's own error, and their slower ramp still spans six sigma of the
* offset before trim.
.param t_found  = 18u
.param t_window = 40u
.param t_a = {t_found}
.param t_b = {t_found + t_window}
.param t_c = {t_found + 2*t_window}
.param t_d = {t_found + 3*t_window}
.param t_e = {t_found + 4*t_window}
.param t_f = {t_found + 5*t_window}
.param span_found = 3m
.param span_carry = 6m
.param span_wide  = 15m
.param high = {vdd}

VLOW  low   0 PWL(0 0 {t_a} 0 {t_a + 1n} 1)
VSEL  sel   0 PWL(0 0 {t_b} 0 {t_b + 1n} 1)
VH4   h4    0 PWL(0 0 {t_b} 0 {t_b + 1n} {high} {t_d} {high} {t_d + 1n} 0)
VH3   h3    0 PWL(0 0 {t_c} 0 {t_c + 1n} {high} {t_d} {high} {t_d + 1n} 0 {t_e} 0 {t_e + 1n} {high})
VH2   h2    0 PWL(0 0 {t_c} 0 {t_c + 1n} {high} {t_d} {high} {t_d + 1n} 0 {t_e} 0 {t_e + 1n} {high})
VH1   h1    0 PWL(0 0 {t_c} 0 {t_c + 1n} {high} {t_d} {high} {t_d + 1n} 0 {t_e} 0 {t_e + 1n} {high})
VH0   h0    0 PWL(0 0 {t_c} 0 {t_c + 1n} {high} {t_d} {high} {t_d + 1n} 0 {t_e} 0 {t_e + 1n} {high})
B4 trim4  0 V = v(sel) > 0.5 ? v(h4) : v(ctl4)
B3 trim3  0 V = v(sel) > 0.5 ? v(h3) : v(ctl3)
B2 trim2  0 V = v(sel) > 0.5 ? v(h2) : v(ctl2)
B1 trim1  0 V = v(sel) > 0.5 ? v(h1) : v(ctl1)
B0 trim0  0 V = v(sel) > 0.5 ? v(h0) : v(ctl0)
BS search 0 V = v(low) > 0.5 ? 0 : v(ctls)
BT thren  0 V = v(low) > 0.5 ? 0 : v(ctlt)

* ramps at the detector output, in series with ENVP
VX envp envp_det PWL(0 0 {t_a} 0 {t_a + 1n} {-span_found} {t_a + t_window/2} {span_found}
+ {t_b} {-span_found} {t_b + 1n} {-span_carry} {t_b + t_window/2} {span_carry}
+ {t_c} {-span_carry} {t_c + 1n} {-span_wide} {t_c + t_window/2} {span_wide} {t_d} {-span_wide}
+ {t_d + t_window/2} {span_wide} {t_e} {-span_wide} {t_e + 1n} {-span_carry}
+ {t_e + t_window/2} {span_carry} {t_f} {-span_carry})
.csparam t_a = {t_a}
.csparam t_b = {t_b}
.csparam t_c = {t_c}
.csparam t_d = {t_d}
.csparam t_e = {t_e}
.csparam t_f = {t_f}
.csparam t_window = {t_window}

.control
set num_threads=1
save v(ready) v(cmp) v(ctl4) v(ctl3) v(ctl2) v(ctl1) v(ctl0) v(envp) v(envp_det)
tran 5n $&t_f 0 20n

meas tran t_ready when v(ready)=@HALF@ rise=1
let t_code = t_a - 0.1u
meas tran b4 find v(ctl4) at=$&t_code
meas tran b3 find v(ctl3) at=$&t_code
meas tran b2 find v(ctl2) at=$&t_code
meas tran b1 find v(ctl1) at=$&t_code
meas tran b0 find v(ctl0) at=$&t_code
let code = 16*(b4 gt @HALF@) + 8*(b3 gt @HALF@) + 4*(b2 gt @HALF@) + 2*(b1 gt @HALF@) + (b0 gt @HALF@)
echo "found_code = $&code"

* toggle voltage in each window, rising and falling ramp
let vx = v(envp) - v(envp_det)
@WINDOWS@.endc
.end
}]
# one block of measures for each window
set windows ""
foreach {window start} {found t_a 16 t_b 31 t_c 0 t_d 15 t_e} {
    append windows [string map [list @W@ $window @S@ $start @HALF@ [expr {$vdd/2.0}]] {
let start = @S@
let middle = @S@ + t_window/2
let finish = @S@ + t_window
meas tran t_up_@W@ when v(cmp)=@HALF@ rise=1 from=$&start to=$&middle
meas tran t_down_@W@ when v(cmp)=@HALF@ fall=1 from=$&middle to=$&finish
meas tran vx_up_@W@ find vx at=$&t_up_@W@
meas tran vx_down_@W@ find vx at=$&t_down_@W@
let toggle = (vx_up_@W@ + vx_down_@W@)/2
echo "toggle_@W@ = $&toggle"
}]
}
set deck [string map [list @ROOT@ $root @WINDOWS@ $windows] $deck]
set path [file join $folder trim.sp]
set channel [open $path w]
puts $channel $deck
close $channel

# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

if {[catch {exec ngspice -b $path 2>@1} log]} {
    # ngspice exits non-zero on some warnings, so judge by the figures below
}
set channel [open [file join $folder trim.log] w]
puts $channel $log
close $channel

if {[regexp -line {^Error|error: |failed!} $log line]} {
    puts stderr "trim: ngspice reported: $line"
    exit 1
}
if {[catch {figures $log} result]} {
    puts stderr "trim: $result"
    exit 1
}
dict for {name value} $result {
    puts [format "%s = %s" $name $value]
}
