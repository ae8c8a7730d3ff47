* ==============================================================================
* wake_body.spice      wake-up bench around the macro, shared by its cases
* ==============================================================================

* The including deck sets p_in (dBm), f_clk (Hz), the envelope source VENV
* (0 to 1) and the d_cosim model bw_ctrl_shell, whose library path only a
* deck can give.

* ------------------------------------------------------------------------------
* Macro, controller and off-chip match
* ------------------------------------------------------------------------------

.include ../netlist/bw_afe.spice
.include ../netlist/bleepwake.spice
.include match_network.spice
.include rf_pad.spice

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
.param t_lead = 18u
.param t_bit  = 2u
.param t_edge = 20n
.param t0     = {t_pd + t_lead}
.param t_stop = {t0 + 6*t_bit + 0.5u}
.csparam t_pd  = {t_pd}
.csparam t0    = {t0}
.csparam t_bit = {t_bit}
.csparam t_edge = {t_edge}
.csparam vsupply = {vdd}
.csparam t_stop  = {t_stop}

* ------------------------------------------------------------------------------
* Supply, power-down and clock
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VPD  pd_s 0 PWL(0 {vdd} {t_pd} {vdd} {t_pd + 2n} 0)
RPD  pd_s pd 1k
VCLK clk_s 0 PULSE(0 {vdd} 0 2n 2n {0.5/f_clk - 2n} {1/f_clk})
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
XPAD   rfin vdd 0 rf_pad

* The AC-coupled detector gates drift by integration error at the default
* reltol, which inflates and stretches the envelope, so the carrier runs at
* a tighter one. At 1e-4 the envelope at tt sits 0.03 mV under its value at
* 1e-5 (5.68 mV) and every CMP and DOUT edge within 1 ns of it, for half
* the run time (design notes, section 1.1).
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(ready) v(dout) v(wake) v(xdut.cmp) v(xdut.xafe.envp) v(xdut.xafe.envn) i(vdd)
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

* DOUT held low from READY to the end of the first idle bit
let t_quiet = t0 + t_bit
meas tran dout_quiet max v(dout) from=$&t_ready_abs to=$&t_quiet
if dout_quiet gt half
  let errors = errors + 1
end

* Every rising edge of DOUT from the pattern's start to the end of the run
* is counted on the saved waveform, and each one past the pattern's two is
* an error.
let high = v(dout) gt half
let last = length(high) - 1
let rising = high[1,last] gt high[0,last-1]
let t_next = time[1,last]
let inside = (t_next ge t0) * (t_next le t_stop)
let dout_edges = mean(rising * inside) * length(rising)
if dout_edges gt 2
  let errors = errors + dout_edges - 2
end

* Stretch of each 1 bit, the fall delay less the rise delay against the
* carrier's edges, at DOUT and at the comparator output. DOUT moves on clock
* edges, so its stretch comes in steps of a clock period. A meas that finds
* no edge keeps its preset value of -1, which counts as an error and leaves
* the stretch unprinted.
let stretch_us = -1e3
let cmp_stretch_us = -1e3
let measured = 1
let t_on = t0 + t_bit + t_edge/2
let t_off = t0 + 2*t_bit + t_edge/2
let t_late = t0 + 4*t_bit
let dout_rise_a = -1
let dout_fall_a = -1
let cmp_rise_a = -1
let cmp_fall_a = -1
meas tran dout_rise_a when v(dout)=half rise=1 from=$&t_on to=$&t_off
meas tran dout_fall_a when v(dout)=half fall=1 from=$&t_off to=$&t_late
meas tran cmp_rise_a when v(xdut.cmp)=half rise=1 from=$&t_on to=$&t_off
meas tran cmp_fall_a when v(xdut.cmp)=half fall=1 from=$&t_off to=$&t_late
if (dout_rise_a lt t_on) | (dout_fall_a lt t_off) | (cmp_rise_a lt t_on) | (cmp_fall_a lt t_off)
  let measured = 0
else
  let stretch_us = ((dout_fall_a - t_off) - (dout_rise_a - t_on))*1e6
  let cmp_stretch_us = ((cmp_fall_a - t_off) - (cmp_rise_a - t_on))*1e6
end
let t_on = t0 + 4*t_bit + t_edge/2
let t_off = t0 + 5*t_bit + t_edge/2
let dout_rise_b = -1
let dout_fall_b = -1
let cmp_rise_b = -1
let cmp_fall_b = -1
meas tran dout_rise_b when v(dout)=half rise=1 from=$&t_on to=$&t_off
meas tran dout_fall_b when v(dout)=half fall=1 from=$&t_off to=$&t_stop
meas tran cmp_rise_b when v(xdut.cmp)=half rise=1 from=$&t_on to=$&t_off
meas tran cmp_fall_b when v(xdut.cmp)=half fall=1 from=$&t_off to=$&t_stop
if (dout_rise_b lt t_on) | (dout_fall_b lt t_off) | (cmp_rise_b lt t_on) | (cmp_fall_b lt t_off)
  let measured = 0
else
  let stretch_us = max(stretch_us, ((dout_fall_b - t_off) - (dout_rise_b - t_on))*1e6)
  let cmp_stretch_us = max(cmp_stretch_us, ((cmp_fall_b - t_off) - (cmp_rise_b - t_on))*1e6)
end
if measured = 0
  let errors = errors + 1
end

* WAKE low until the carrier's second rising edge, and high from one bit
* after that edge to the end of the run
let t_second = t0 + 4*t_bit
let t_held = t0 + 5*t_bit
meas tran wake_before max v(wake) from=0 to=$&t_second
meas tran wake_after min v(wake) from=$&t_held to=$&t_stop
let wake_ok = (wake_before lt half) * (wake_after gt half)
let wake_rise = -1
meas tran wake_rise when v(wake)=half rise=1 from=$&t_second to=$&t_stop
let wake_delay_us = (wake_rise - t_second)*1e6

* supply power while listening, in the idle bit before the pattern
let t1 = t0 + t_bit
meas tran i_listen avg i(vdd) from=$&t0 to=$&t1
let analog_mw = -i_listen*vsupply*1e3

* The controller is not in the transistor netlist. Its power is taken from
* the flow bench's report_power of the routed bw_ctrl at 4 MHz (typical
* Liberty, extracted wiring, inputs at 0.1 transitions a clock), and the
* row logic_power holds the flow to it.
let logic_mw = 0.0181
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
echo "dout_quiet_v = $&dout_quiet"
echo "dout_edges = $&dout_edges"
if measured = 1
  echo "stretch_us = $&stretch_us"
  echo "cmp_stretch_us = $&cmp_stretch_us"
else
  echo "stretch not measured: DOUT or CMP misses an edge of a 1 bit"
end
echo "wake_ok = $&wake_ok"
if wake_rise gt t_second
  echo "wake_delay_us = $&wake_delay_us"
end
echo "t_ready_us = $&t_ready_us"
echo "analog_mw = $&analog_mw"
echo "logic_mw = $&logic_mw"
echo "active_mw = $&active_mw"
echo "env_mv = $&env_mv"
.endc

