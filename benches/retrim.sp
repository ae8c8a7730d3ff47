* bleepwake trim after power-downs that follow a wake-up, {pin_dbm} dBm

.model bw_ctrl_shell d_cosim simulation="$ROOT/build/shell/bw_ctrl_shell.so"
.model bw_logic_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model bw_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.include match_network.spice
.include rf_pad.spice

* ------------------------------------------------------------------------------
* Macro with a die offset, controller and off-chip match
* ------------------------------------------------------------------------------

* The leaves are wired as in the macro, with a source in series with ENVP at
* the trim bench's node. Its 1 mV, about one sigma of the offset before
* trim, puts the code about three steps above the middle of the range.
.param v_offset = 1m

XPWR  vdd 0 pd vdda vddd readyi douti wakei ready dout wake pdbias bw_pwr
XBIAS vdda 0 iblna ibdet ibbb ibcmp itrim biasok pdbias bw_bias
XLNA  vdda vssrf rfin rfout iblna search bw_lna
XDET  vdda 0 rfout envp_det envn ibdet bw_envdet
VOFF  envp envp_det {v_offset}
XBB   vdda 0 envp envn bbp bbn ibbb search bw_bbamp
XCMP  vdda vddd 0 bbp bbn trim4 trim3 trim2 trim1 trim0 search thren cmp ibcmp
+ itrim bw_comp

AIN  [clk biasok cmp] [clk_d rst_n_d cmp_d] bw_logic_in
ACTL [clk_d rst_n_d cmp_d]
+    [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    bw_ctrl_shell
AOUT [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    [trim4 trim3 trim2 trim1 trim0 search thren readyi douti wakei] bw_logic_out

LGND vssrf 0 1n

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* PD falls at r0. Each power-down starts t_up after the release before it,
* about 3.6 us after READY, and lasts 1, 16 and 4 us in turn. The pattern
* idle 1 0 0 1 idle starts t_lead after the last release.
.param t_up   = 20u
.param t_lead = 18u
.param t_bit  = 2u
.param t_edge = 20n
.param w1 = 1u
.param w2 = 16u
.param w3 = 4u
.param r0 = 1u
.param s1 = {r0 + t_up}
.param r1 = {s1 + w1}
.param s2 = {r1 + t_up}
.param r2 = {s2 + w2}
.param s3 = {r2 + t_up}
.param r3 = {s3 + w3}
.param t0 = {r3 + t_lead}
.param t_stop = {t0 + 6*t_bit + 0.5u}
.csparam r0 = {r0}
.csparam s1 = {s1}
.csparam r1 = {r1}
.csparam s2 = {s2}
.csparam r2 = {r2}
.csparam s3 = {s3}
.csparam r3 = {r3}
.csparam t0 = {t0}
.csparam t_bit = {t_bit}
.csparam t_stop = {t_stop}
.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supply, power-down and clock
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VPD  pd_s 0 PWL(0 {vdd} {r0} {vdd} {r0 + 2n} 0
+ {s1} 0 {s1 + 2n} {vdd} {r1} {vdd} {r1 + 2n} 0
+ {s2} 0 {s2 + 2n} {vdd} {r2} {vdd} {r2 + 2n} 0
+ {s3} 0 {s3 + 2n} {vdd} {r3} {vdd} {r3 + 2n} 0)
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

.param p_in   = {pin_dbm}
.param v_open = {2*sqrt(2*50*1e-3*pwr(10, p_in/10))}
VENV env 0 PWL(0 0 {t0 + t_bit} 0 {t0 + t_bit + t_edge} 1 {t0 + 2*t_bit} 1
+ {t0 + 2*t_bit + t_edge} 0 {t0 + 4*t_bit} 0 {t0 + 4*t_bit + t_edge} 1 {t0 + 5*t_bit} 1
+ {t0 + 5*t_bit + t_edge} 0)
BRF  src 0 V = {v_open} * v(env) * sin(2*pi*915e6*time)
RSRC src port 50
XMATCH port rfin match_network
XPAD   rfin vdd 0 rf_pad

* Carrier tolerance as in the wake bench (design notes, section 1.1)
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(ready) v(dout) v(wake) v(itrim) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n $&t_stop 0 2n

let half = vsupply/2
let releases = vector(4)
let releases[0] = r0
let releases[1] = r1
let releases[2] = r2
let releases[3] = r3
let ends = vector(4)
let ends[0] = s1
let ends[1] = s2
let ends[2] = s3
let ends[3] = t0 + t_bit

* After each release: READY, the trim code, the ITRIM node and DOUT with no
* carrier from READY to the next power-down or the pattern's first 1. A
* READY that never rises leaves the release's figures unprinted, so the
* rows fail.
let codes = vector(4)
let itrims = vector(4)
let quiet = vector(4)
let found = vector(4)*0
let k = 0
while k < 4
  let t_from = releases[k]
  let t_to = ends[k]
  let t_rise = -1
  meas tran t_rise when v(ready)=half rise=1 from=$&t_from to=$&t_to
  if t_rise gt t_from
    let found[k] = 1
    let t_code = t_rise + 0.2u
    let t_settled = t_rise + 0.5u
    let t_read = t_rise + 3u
    meas tran b4 find v(trim4) at=$&t_code
    meas tran b3 find v(trim3) at=$&t_code
    meas tran b2 find v(trim2) at=$&t_code
    meas tran b1 find v(trim1) at=$&t_code
    meas tran b0 find v(trim0) at=$&t_code
    let codes[k] = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
    meas tran v_itrim avg v(itrim) from=$&t_settled to=$&t_read
    let itrims[k] = v_itrim
    meas tran dout_max max v(dout) from=$&t_rise to=$&t_to
    let quiet[k] = dout_max
  end
  let k = k + 1
end

let k = 0
foreach name first 1u 16u 4u
  let value = codes[k]
  let voltage = itrims[k]
  let level = quiet[k]
  if found[k] = 1
    echo "code_$name = $&value"
    echo "itrim_$name = $&voltage"
    echo "dout_quiet_$name = $&level"
  end
  let k = k + 1
end

* pattern after the last release, at bit centres and as DOUT edges
let sent = vector(6)*0
let sent[1] = 1
let sent[4] = 1
let errors = 0
let bit = 0
while bit < 6
  let t_centre = t0 + (bit + 0.5)*t_bit
  meas tran d_bit find v(dout) at=$&t_centre
  if (d_bit gt half) <> sent[bit]
    let errors = errors + 1
  end
  let bit = bit + 1
end
let high = v(dout) gt half
let last = length(high) - 1
let rising = high[1,last] gt high[0,last-1]
let t_next = time[1,last]
let inside = (t_next ge t0) * (t_next le t_stop)
let dout_edges = mean(rising * inside) * length(rising)
if dout_edges gt 2
  let errors = errors + dout_edges - 2
end
let t_second = t0 + 4*t_bit
let t_held = t0 + 5*t_bit
meas tran wake_before max v(wake) from=$&r3 to=$&t_second
meas tran wake_after min v(wake) from=$&t_held to=$&t_stop
let wake_ok = (wake_before lt half) * (wake_after gt half)

* held to the first release
if mean(found) = 1
  let code_shift = vecmax(abs(codes - codes[0]))
  let itrim_shift_mv = vecmax(abs(itrims - itrims[0]))*1e3
  let dout_quiet_v = vecmax(quiet)
  echo "code_shift = $&code_shift"
  echo "itrim_shift_mv = $&itrim_shift_mv"
  echo "dout_quiet_v = $&dout_quiet_v"
end
echo "errors = $&errors"
echo "wake_ok = $&wake_ok"
.endc

.end
