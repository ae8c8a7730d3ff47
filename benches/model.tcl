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
