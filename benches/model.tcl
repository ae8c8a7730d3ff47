# ==============================================================================
# model.tcl            envelope model against the transistor chain
# ==============================================================================

source [file join [pwd] benches chain_fit.tcl]

if {![info exists ::env(SIGNOFF_PIN_DBM)] || ![string is double -strict $::env(SIGNOFF_PIN_DBM)]} {
    fit::stop model "SIGNOFF_PIN_DBM is not set to a level in dBm"
}
set pin $::env(SIGNOFF_PIN_DBM)

# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

set parameters [fit::all model]
fit::print $parameters

# ------------------------------------------------------------------------------
# Burst timing, shared by chain and model
# ------------------------------------------------------------------------------

# The carrier rises at t_on and stays on to t_end. The chain settles to
# well under a tenth of a dB by then, and the model far sooner.
set timing {
.param t_on   = 100n
.param t_edge = 20n
.param t_end  = 1.0u
.csparam t_on  = {t_on}
.csparam t_end = {t_end}
}
set windows {
let t_quiet = t_on/2
let t_settled = t_end - 200n
meas tran env_off avg env from=$&t_quiet to=$&t_on
meas tran env_on avg env from=$&t_settled to=$&t_end
meas tran bb_off avg bb from=$&t_quiet to=$&t_on
meas tran bb_on avg bb from=$&t_settled to=$&t_end
let env_step = env_on - env_off
let bb_step = bb_on - bb_off
echo "env_step = $&env_step"
echo "bb_step = $&bb_step"
}

# ------------------------------------------------------------------------------
# Transistor chain
# ------------------------------------------------------------------------------

set chain [string map [list @TIMING@ $timing @WINDOWS@ $windows @PIN@ $pin] {
@TIMING@
.param p_in = @PIN@
.param v_open = {2*sqrt(2*50*1e-3*pwr(10, p_in/10))}
VENV   on 0 PWL(0 0 {t_on} 0 {t_on + t_edge} 1)
BRF    carrier 0 V = {v_open} * v(on) * sin(2*pi*915e6*time)

* The AC-coupled detector gates drift by integration error at the default
* reltol, so the carrier runs at a tighter one, as in the wake bench.
.option reltol=1e-4

.control
save v(xafe.envp) v(xafe.envn) v(xafe.bbp) v(xafe.bbn)
tran 1n $&t_end 0 2n
let env = v(xafe.envp) - v(xafe.envn)
let bb = v(xafe.bbp) - v(xafe.bbn)
@WINDOWS@
.endc
}]
set chain "[fit::chain]$chain"
set transistor [fit::run model chain "transistor chain at $pin dBm" $chain {env_step bb_step}]

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

set deck [string map [list @TIMING@ $timing @WINDOWS@ $windows @OSDI@ $fit::osdi \
    @CARD@ [fit::card chain $parameters 0.0] @HELD@ [fit::held] @PEAK@ [envelope::available_peak $pin]] {
@TIMING@
@CARD@
@HELD@
VAV    vav 0 PWL(0 0 {t_on} 0 {t_on + t_edge} @PEAK@)
VNOISE noise 0 0
NCHAIN vav noise env bb cmp trim4 trim3 trim2 trim1 trim0 search thren chain

.control
pre_osdi @OSDI@
save v(env) v(bb)
tran 1n $&t_end 0 2n
let env = v(env)
let bb = v(bb)
@WINDOWS@
.endc
}]
set model [fit::run model model "envelope model at $pin dBm" $deck {env_step bb_step}]

# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

foreach {name figures} [list transistor $transistor model $model] {
    if {[catch {envelope::gain_db [dict get $figures env_step] [dict get $figures bb_step]} gain]} {
        fit::stop model "$name: $gain"
    }
    set gain_db($name) $gain
    puts [format "env_%s_mv = %.5g" $name [expr {[dict get $figures env_step]*1e3}]]
    puts [format "bb_%s_mv = %.5g" $name [expr {[dict get $figures bb_step]*1e3}]]
}
puts [format "gain_transistor_db = %.4f" $gain_db(transistor)]
puts [format "gain_model_db = %.4f" $gain_db(model)]
puts [format "gain_error_db = %.4f" [expr {abs($gain_db(transistor) - $gain_db(model))}]]

# ------------------------------------------------------------------------------
# Controller around the model
# ------------------------------------------------------------------------------

# The controller runs through d_cosim on the model's comparator, and its
# trim bits, SEARCH and THREN drive the model's comparator, for dies of
# several offsets at the ends of the clock's range. The offsets are given
# at the trim bench's series source, where the trim range is specified
# (5 mV), and reach the comparator input by the gain at the pins times the
# share of a series source that reaches them. Each search must leave at
# most half a step and a twentieth, WAKE must stay low until the pattern's
# second carrier edge and be high at the end. Levels under -45 dBm lie
# below the decision threshold and are not run.
set offsets_mv {-4.6 -1.7 0 2.3 4.8}
set series_gain [expr {[dict get $parameters gain]*[dict get $parameters series_share]}]
set step [dict get $parameters trim_step]
set gain [dict get $parameters gain]
puts [format "trim_half_span_at_source_mv = %.4g" [expr {15.5*$step/$series_gain*1e3}]]

if {$pin >= -45} {
    set wake_ok 1
    foreach f_clk {3.6e6 4.4e6} {
        foreach offset_mv $offsets_mv {
            set offset [expr {$offset_mv*1e-3*$series_gain}]
            set name [format "wake_%.0fk_%s" [expr {$f_clk/1e3}] [string map {- m . p} $offset_mv]]
            set deck [string map [list @OSDI@ $fit::osdi @VDD@ $fit::vdd @F_CLK@ $f_clk \
                @CARD@ [fit::card chain $parameters $offset] @PEAK@ [envelope::available_peak $pin]] {
.param f_clk  = @F_CLK@
.param t_rst  = 1u
.param t0     = 20u
.param t_bit  = 2u
.param t_edge = 20n
.param t_stop = {t0 + 6*t_bit + 0.5u}
.csparam t0     = {t0}
.csparam t_rst  = {t_rst}
.csparam t_bit  = {t_bit}
.csparam t_stop = {t_stop}
@CARD@

* idle 1 0 0 1 idle after the wake-up
VAV    vav 0 PWL(0 0 {t0 + t_bit} 0 {t0 + t_bit + t_edge} @PEAK@ {t0 + 2*t_bit} @PEAK@
+ {t0 + 2*t_bit + t_edge} 0 {t0 + 4*t_bit} 0 {t0 + 4*t_bit + t_edge} @PEAK@
+ {t0 + 5*t_bit} @PEAK@ {t0 + 5*t_bit + t_edge} 0)
VNOISE noise 0 0
NCHAIN vav noise env bb cmp trim4 trim3 trim2 trim1 trim0 search thren chain

* clock and bias-good through real edges
VCLK   clk_s 0 PULSE(0 @VDD@ 0 2n 2n {0.5/f_clk - 2n} {1/f_clk})
RCLK   clk_s clk 100
CCLK   clk 0 50f
VRST   rst_s 0 PWL(0 0 {t_rst} 0 {t_rst + 20n} @VDD@)
RRST   rst_s rst 1k

.model bw_ctrl_shell d_cosim simulation="@ROOT@/build/shell/bw_ctrl_shell.so"
.model bw_logic_in  adc_bridge in_low={@VDD@/2} in_high={@VDD@/2} rise_delay=100p fall_delay=100p
.model bw_logic_out dac_bridge out_low=0 out_high=@VDD@ out_undef={@VDD@/2} t_rise=1n t_fall=1n
AIN  [clk rst cmp] [clk_d rst_d cmp_d] bw_logic_in
ACTL [clk_d rst_d cmp_d]
+    [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    bw_ctrl_shell
AOUT [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    [trim4 trim3 trim2 trim1 trim0 search thren ready dout wake] bw_logic_out

.control
pre_osdi @OSDI@
save v(ready) v(dout) v(wake) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(search) v(thren)
tran 2n $&t_stop 0 5n
let half = @VDD@/2
let t_first = t0 + t_bit
let t_second = t0 + 4*t_bit
meas tran t_ready when v(ready)=half rise=1
meas tran wake_early max v(wake) from=0 to=$&t_second
let t_late = t_stop - 0.1u
meas tran wake_end find v(wake) at=$&t_late
meas tran search_end find v(search) at=$&t_late
meas tran thren_end find v(thren) at=$&t_late
meas tran bit4 find v(trim4) at=$&t_late
meas tran bit3 find v(trim3) at=$&t_late
meas tran bit2 find v(trim2) at=$&t_late
meas tran bit1 find v(trim1) at=$&t_late
meas tran bit0 find v(trim0) at=$&t_late
let t_ready_us = t_ready*1e6
* READY within the wake-up time less 0.8 us, more than bw_bias takes to
* raise BIASOK after a release (startup bench), and before the pattern's
* first 1
let ready_limit = t_rst + 19.2u
let ready_in_time = (t_ready lt ready_limit) and (t_ready lt t_first)
let wake_early_v = wake_early
let wake_end_v = wake_end
let search_end_v = search_end
let thren_end_v = thren_end
let bit4_v = bit4
let bit3_v = bit3
let bit2_v = bit2
let bit1_v = bit1
let bit0_v = bit0
echo "t_ready_us = $&t_ready_us"
echo "ready_in_time = $&ready_in_time"
echo "wake_early_v = $&wake_early_v"
echo "wake_end_v = $&wake_end_v"
echo "search_end_v = $&search_end_v"
echo "thren_end_v = $&thren_end_v"
echo "bit4_v = $&bit4_v"
echo "bit3_v = $&bit3_v"
echo "bit2_v = $&bit2_v"
echo "bit1_v = $&bit1_v"
echo "bit0_v = $&bit0_v"
.endc
}]
            set figures [fit::run model $name \
                "controller around the model, CLK [expr {$f_clk/1e6}] MHz, $pin dBm, offset $offset_mv mV" \
                $deck {t_ready_us ready_in_time wake_early_v wake_end_v search_end_v thren_end_v
                       bit4_v bit3_v bit2_v bit1_v bit0_v}]
            if {[catch {envelope::trim_code [lmap bit {bit4_v bit3_v bit2_v bit1_v bit0_v} {
                    dict get $figures $bit}] $fit::vdd} code]} {
                fit::stop model "$name: $code"
            }
            set residual [envelope::residual $offset $step $code]
            set half [expr {$fit::vdd/2.0}]
            set converged [expr {abs($residual) <= 0.55*$step}]
            set ok [expr {$converged
                          && [dict get $figures ready_in_time] > 0.5
                          && [dict get $figures search_end_v] < $half
                          && [dict get $figures thren_end_v] > $half
                          && [dict get $figures wake_early_v] < $half
                          && [dict get $figures wake_end_v] > $half}]
            puts [format "%s_code = %d" $name $code]
            puts [format "%s_residual_steps = %.3f" $name [expr {$residual/$step}]]
            puts [format "%s_residual_envp_uv = %.4g" $name [expr {$residual/$gain*1e6}]]
            puts [format "%s_ok = %d" $name $ok]
            set wake_ok [expr {min($wake_ok, $ok)}]
        }
    }
    puts "wake_ok = $wake_ok"
}
