* ==============================================================================
* wake_body.spice      wake-up bench around the macro, shared by its cases
* ==============================================================================

* The including deck sets p_in (dBm), the envelope source VENV (0 to 1) and
* the d_cosim model bw_ctrl_shell, whose library path only a deck can give.

* ------------------------------------------------------------------------------
* Macro, controller and off-chip match
* ------------------------------------------------------------------------------

.include ../netlist/bw_afe.spice
.include ../netlist/bleepwake.spice
.include match_network.spice

XDUT vdd 0 vssrf rfin pd clk ready dout wake bleepwake

* The RF stage's ground return through the chip's ground network and
* package, the integration's stated assumption
.param lgnd = 1n
LGND vssrf 0 {lgnd}

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* PD falls at t_pd. The pattern has one idle bit on each side of 1001, and
* its first idle bit starts t_lead after PD release.
.param t_pd   = 1u
.param t_lead = 14u
.param t_bit  = 2u
.param t_edge = 20n
.param t0     = {t_pd + t_lead}
.param t_stop = {t0 + 6*t_bit + 0.5u}
.csparam t_pd  = {t_pd}
.csparam t0    = {t0}
.csparam t_bit = {t_bit}
.csparam vsupply = {vdd}
.csparam t_stop  = {t_stop}

* ------------------------------------------------------------------------------
* Supply, power-down and clock
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VPD  pd_s 0 PWL(0 {vdd} {t_pd} {vdd} {t_pd + 2n} 0)
RPD  pd_s pd 1k
VCLK clk_s 0 PULSE(0 {vdd} 0 2n 2n 123n 250n)
RCLK clk_s clk 100
CCLK clk 0 50f
CRDY ready 0 1p
CDO  dout  0 1p
CWK  wake  0 1p

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------

* Open-circuit peak of a 50 ohm source whose available power is p_in
.param v_open = {2*sqrt(2*50*1e-3*pwr(10, p_in/10))}
BRF  src 0 V = {v_open} * v(env) * sin(2*pi*915e6*time)
RSRC src port 50
XMATCH port rfin match_network

* The AC-coupled detector gates drift by integration error at the default
* reltol, which inflates and stretches the envelope, so the carrier runs at
* a tighter one.
.option reltol=1e-5

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(ready) v(dout) v(xdut.xafe.envp) v(xdut.xafe.envn) i(vdd)
tran 1n $&t_stop 0 2n

let half = vsupply/2

* READY
meas tran t_ready_abs when v(ready)=half rise=1
let t_ready_us = (t_ready_abs - t_pd)*1e6

* decisions at bit centres against idle 1 0 0 1 idle
let sent = vector(6)*0
let sent[1] = 1
let sent[4] = 1
let errors = 0
let bit = 0
while bit < 6
  let t_centre = t0 + (bit + 0.5)*t_bit
  meas tran d_bit find v(dout) at=$&t_centre
  let received = d_bit gt half
  let expected = sent[bit]
  if received <> expected
    let errors = errors + 1
  end
  let bit = bit + 1
end

* supply power while listening, in the idle bit before the pattern
let t1 = t0 + t_bit
meas tran i_listen avg i(vdd) from=$&t0 to=$&t1
let analog_mw = -i_listen*vsupply*1e3

* The controller is not in the transistor netlist. Its power is the plan's
* estimate at 4 MHz (30 uA at 1.8 V) until the flow's power report exists.
let logic_mw = 0.054
let active_mw = analog_mw + logic_mw

* envelope at the detector output, on-bit against the idle bit
let t_on = t0 + 1.5*t_bit
let t_off = t0 + 0.5*t_bit
let t2 = t0 + 2*t_bit
let envelope = v(xdut.xafe.envp) - v(xdut.xafe.envn)
meas tran env_on  avg envelope from=$&t_on to=$&t2
meas tran env_off avg envelope from=$&t_off to=$&t1
let env_mv = (env_on - env_off)*1e3

echo "errors = $&errors"
echo "t_ready_us = $&t_ready_us"
echo "analog_mw = $&analog_mw"
echo "logic_estimate_mw = $&logic_mw"
echo "active_mw = $&active_mw"
echo "env_mv = $&env_mv"
.endc

