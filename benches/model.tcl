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
* reltol, so the carrier runs at a tighter one.
.option reltol=1e-5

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
    @CARD@ [fit::card chain $parameters] @PEAK@ [envelope::available_peak $pin]] {
@TIMING@
@CARD@
VAV    vav 0 PWL(0 0 {t_on} 0 {t_on + t_edge} @PEAK@)
VNOISE noise 0 0
NCHAIN vav noise env bb cmp chain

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

# The controller runs through d_cosim on the model's comparator output with
# the pattern of the wake bench, at the ends of the clock's range. The model
# holds the trimmed threshold, so the search runs but its code does not move
# the model. WAKE must stay low until the pattern's second carrier edge and
# be high at the end. Levels under -45 dBm lie below the decision threshold
# and are not run.
if {$pin >= -45} {
    set wake_ok 1
    foreach f_clk {3.6e6 4.4e6} {
        set name [format "wake_%.0fk" [expr {$f_clk/1e3}]]
        set deck [string map [list @OSDI@ $fit::osdi @VDD@ $fit::vdd @F_CLK@ $f_clk \
            @CARD@ [fit::card chain $parameters] @PEAK@ [envelope::available_peak $pin]] {
.param f_clk  = @F_CLK@
.param t_rst  = 1u
.param t0     = 15u
.param t_bit  = 2u
.param t_edge = 20n
.param t_stop = {t0 + 6*t_bit + 0.5u}
.csparam t0     = {t0}
.csparam t_bit  = {t_bit}
.csparam t_stop = {t_stop}
@CARD@

* idle 1 0 0 1 idle after the wake-up
VAV    vav 0 PWL(0 0 {t0 + t_bit} 0 {t0 + t_bit + t_edge} @PEAK@ {t0 + 2*t_bit} @PEAK@
+ {t0 + 2*t_bit + t_edge} 0 {t0 + 4*t_bit} 0 {t0 + 4*t_bit + t_edge} @PEAK@
+ {t0 + 5*t_bit} @PEAK@ {t0 + 5*t_bit + t_edge} 0)
VNOISE noise 0 0
NCHAIN vav noise env bb cmp chain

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
AOUT [ready_d dout_d wake_d] [ready dout wake] bw_logic_out

.control
pre_osdi @OSDI@
save v(ready) v(dout) v(wake)
tran 2n $&t_stop 0 5n
let half = @VDD@/2
let t_first = t0 + t_bit
let t_second = t0 + 4*t_bit
meas tran t_ready when v(ready)=half rise=1
meas tran wake_early max v(wake) from=0 to=$&t_second
let t_late = t_stop - 0.1u
meas tran wake_end find v(wake) at=$&t_late
let t_ready_us = t_ready*1e6
let wake_early_v = wake_early
let wake_end_v = wake_end
let ready_in_time = t_ready lt t_first
echo "t_ready_us = $&t_ready_us"
echo "ready_in_time = $&ready_in_time"
echo "wake_early_v = $&wake_early_v"
echo "wake_end_v = $&wake_end_v"
.endc
}]
        set figures [fit::run model $name "controller around the model, CLK [expr {$f_clk/1e6}] MHz, $pin dBm" \
            $deck {t_ready_us ready_in_time wake_early_v wake_end_v}]
        set half [expr {$fit::vdd/2.0}]
        set ok [expr {[dict get $figures ready_in_time] > 0.5
                      && [dict get $figures wake_early_v] < $half
                      && [dict get $figures wake_end_v] > $half}]
        puts [format "%s_ok = %d" $name $ok]
        set wake_ok [expr {min($wake_ok, $ok)}]
    }
    puts "wake_ok = $wake_ok"
}
