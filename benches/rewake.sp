* bleepwake wake-up after short power-downs

.model bw_ctrl_shell d_cosim simulation="$ROOT/build/shell/bw_ctrl_shell.so"

* ------------------------------------------------------------------------------
* Macro, off-chip match and pad, no carrier
* ------------------------------------------------------------------------------

.include ../netlist/bw_afe.spice
.include ../netlist/bleepwake.spice
.include match_network.spice
.include rf_pad.spice

XDUT vdd 0 vssrf rfin pd clk ready dout wake bleepwake

LGND  vssrf 0 1n
RSRC  port 0 50
XMATCH port rfin match_network
XPAD  rfin vdd 0 rf_pad

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* PD falls at t_pd and the macro wakes. Each later power-down starts 2 us
* after the wake-up time of the release before it, so it always follows
* READY, and lasts 50 ns, 1 us, 4 us, 16 us and 150 us in turn. Each release
* is followed by a window of twice the wake-up time.
.param f_clk  = 4e6
.param t_pd   = 1u
.param t_edge = 2n
.param t_wake = 20u
.param t_gap  = {t_wake + 2u}
.param t_win  = {2*t_wake}
.param w1 = 50n
.param w2 = 1u
.param w3 = 4u
.param w4 = 16u
.param w5 = 150u
.param r0 = {t_pd}
.param s1 = {r0 + t_gap}
.param r1 = {s1 + w1}
.param s2 = {r1 + t_win}
.param r2 = {s2 + w2}
.param s3 = {r2 + t_win}
.param r3 = {s3 + w3}
.param s4 = {r3 + t_win}
.param r4 = {s4 + w4}
.param s5 = {r4 + t_win}
.param r5 = {s5 + w5}
.param t_stop = {r5 + t_win}
.csparam r0 = {r0}
.csparam s1 = {s1}
.csparam r1 = {r1}
.csparam s2 = {s2}
.csparam r2 = {r2}
.csparam s3 = {s3}
.csparam r3 = {r3}
.csparam s4 = {s4}
.csparam r4 = {r4}
.csparam s5 = {s5}
.csparam r5 = {r5}
.csparam t_stop = {t_stop}
.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supply, power-down and clock
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VPD  pd_s 0 PWL(0 {vdd} {r0} {vdd} {r0 + t_edge} 0
+ {s1} 0 {s1 + t_edge} {vdd} {r1} {vdd} {r1 + t_edge} 0
+ {s2} 0 {s2 + t_edge} {vdd} {r2} {vdd} {r2 + t_edge} 0
+ {s3} 0 {s3 + t_edge} {vdd} {r3} {vdd} {r3 + t_edge} 0
+ {s4} 0 {s4 + t_edge} {vdd} {r4} {vdd} {r4 + t_edge} 0
+ {s5} 0 {s5 + t_edge} {vdd} {r5} {vdd} {r5 + t_edge} 0)
RPD  pd_s pd 1k
VCLK clk_s 0 PULSE(0 {vdd} 0 2n 2n {0.5/f_clk - 2n} {1/f_clk})
RCLK clk_s clk 100
CCLK clk 0 50f
CRDY ready 0 1p
CDO  dout  0 1p
CWK  wake  0 1p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(ready) v(pd) v(xdut.biasok)
tran 2n $&t_stop 0 20n

let half = vsupply/2
let starts   = vector(6)
let releases = vector(6)
let starts[1] = s1
let starts[2] = s2
let starts[3] = s3
let starts[4] = s4
let starts[5] = s5
let releases[0] = r0
let releases[1] = r1
let releases[2] = r2
let releases[3] = r3
let releases[4] = r4
let releases[5] = r5

* READY after each release. READY must be low through each power-down and,
* once risen, stay high until the next one starts. A READY that never rises
* leaves its time and the worst unprinted, so the row fails.
let t_ready = vector(6)
let found = vector(6)*0
let ready_ok = 1
let k = 0
while k < 6
  let t_from = releases[k]
  let t_to = t_stop
  if k lt 5
    let t_to = starts[k+1]
  end
  let t_rise = -1
  meas tran t_rise when v(ready)=half rise=1 from=$&t_from to=$&t_to
  if t_rise gt t_from
    let found[k] = 1
    let t_ready[k] = (t_rise - t_from)*1e6
    let t_held = t_rise + 0.1u
    meas tran ready_low min v(ready) from=$&t_held to=$&t_to
    if ready_low lt half
      let ready_ok = 0
    end
  else
    let ready_ok = 0
  end
  if k gt 0
    let t_off_from = starts[k] + 20n
    let t_off_to = releases[k]
    meas tran ready_high max v(ready) from=$&t_off_from to=$&t_off_to
    if ready_high gt half
      let ready_ok = 0
    end
  end
  let k = k + 1
end

let k = 0
foreach name first 50n 1u 4u 16u 150u
  let value = t_ready[k]
  if found[k] = 1
    echo "t_ready_{$name}_us = $&value"
  end
  let k = k + 1
end
if mean(found) = 1
  let t_rewake_us = vecmax(t_ready[1,5])
  echo "t_rewake_us = $&t_rewake_us"
end
echo "ready_ok = $&ready_ok"
.endc

.end
