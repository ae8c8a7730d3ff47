* bw_bbamp loop gain, differential and common mode, and step settling
* ==============================================================================
* loop.sp              baseband amplifier loop gain, phase margin and settling
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bias, RF stage and detector
* ------------------------------------------------------------------------------

* The amplifier runs at the chain's own operating point: its input common mode
* and source impedance come from bw_envdet, its bias from bw_bias.
VDD   vdda 0 {vdd}
XBIAS vdda 0 iblna ibdet ibbb ibcmp itrim biasok 0 bw_bias
RSRC  rfin 0 50
XLNA  vdda 0 rfin rfout iblna 0 bw_lna
XDET  vdda 0 rfout envp_det envn_det ibdet bw_envdet

* ------------------------------------------------------------------------------
* Stimulus in series with the detector outputs
* ------------------------------------------------------------------------------

* A 2 mV differential step, near the envelope at -45 dBm, rises at 1 us and
* falls at 4 us.
.param t_up   = 1u
.param t_down = 4u
.param t_end  = 7u
.param v_step = 1m
.csparam t_up   = {t_up}
.csparam t_down = {t_down}
.csparam t_end  = {t_end}
.csparam v_step = {v_step}
VINP  envp_det envp dc 0 ac 0 PWL(0 0 {t_up} 0 {t_up + 10n} {-v_step} {t_down} {-v_step} {t_down + 10n} 0)
VINN  envn_det envn dc 0 ac 0 PWL(0 0 {t_up} 0 {t_up + 10n} {v_step} {t_down} {v_step} {t_down + 10n} 0)

* ------------------------------------------------------------------------------
* Amplifier and its comparator load, logic inputs low
* ------------------------------------------------------------------------------

XBB   vdda 0 envp envn bbp bbn ibbb 0 bw_bbamp
XCMP  vdda vdda 0 bbp bbn 0 0 0 0 0 0 0 cmp ibcmp itrim bw_comp

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------

* A source v in series with the resistive body of a resistor equals a current
* v/R drawn from one end and delivered to the other, so the loops are broken
* without touching the operating point. The differential break sits in RFP and
* RFN, the common-mode break in RCMP and RCMN. The reference resistors must
* keep the length of those resistors, so that i(VSD) and i(VSC) are exactly v/R
* at every corner.
VDRVD rd 0 dc 0 ac 0
XRREFD rd rsd 0 sky130_fd_pr__res_high_po_0p35 L=450 mult=1
VSD   rsd 0 0
FDP   bbp xbb.sumn VSD 1
FDN   xbb.sump bbn VSD 1

VDRVC rc 0 dc 0 ac 0
XRREFC rc rsc 0 sky130_fd_pr__res_high_po_0p35 L=450 mult=1
VSC   rsc 0 0
FCP   bbp xbb.cmsense VSC 1
FCN   bbn xbb.cmsense VSC 1

* shunt current injection at the output ends
IIDP  0 bbp dc 0 ac 0
IIDN  bbn 0 dc 0 ac 0
IICP  0 bbp dc 0 ac 0
IICN  0 bbn dc 0 ac 0

.control
save v(bbp) v(bbn) v(envp) v(envn) v(xbb.sump) v(xbb.sumn) v(xbb.cmsense)
+ v(xbb.tail) v(vdda) i(VSD) i(VSC)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let cm_in_v = (v(envp) + v(envn)) / 2
let cm_out_v = (v(bbp) + v(bbn)) / 2
let tail_room_v = v(vdda) - v(xbb.tail)
echo "cm_in_v = $&cm_in_v"
echo "cm_out_v = $&cm_out_v"
echo "tail_room_v = $&tail_room_v"

* ------------------------------------------------------------------------------
* Closed-loop gain from the detector's voltage, and bandwidth
* ------------------------------------------------------------------------------

alter VINP acmag = 0.5
alter VINN acmag = 0.5
alter VINN acphase = 180
ac dec 40 1k 1g
let gain = db(v(bbp) - v(bbn))
let pin_gain = db((v(bbp) - v(bbn)) / (v(envp) - v(envn)))
meas ac gain_10k find gain at=10k
meas ac pin_gain_10k find pin_gain at=10k
let edge = gain_10k - 3
meas ac edge_hz when gain = edge fall=1
let gain_db = gain_10k
let pin_gain_db = pin_gain_10k
let bw_mhz = edge_hz / 1e6
echo "gain_db = $&gain_db"
echo "pin_gain_db = $&pin_gain_db"
echo "bw_mhz = $&bw_mhz"
alter VINP acmag = 0
alter VINN acmag = 0

* differential voltage injection
alter VDRVD acmag = 1
ac dec 40 1k 1g
set dmv = $curplot
alter VDRVD acmag = 0

* differential current injection
alter IIDP acmag = 1
alter IIDN acmag = 1
ac dec 40 1k 1g
set dmi = $curplot
alter IIDP acmag = 0
alter IIDN acmag = 0

* common-mode voltage injection
alter VDRVC acmag = 1
ac dec 40 1k 1g
set cmv = $curplot
alter VDRVC acmag = 0

* common-mode current injection
alter IICP acmag = 1
alter IICN acmag = 1
ac dec 40 1k 1g
set cmi = $curplot
alter IICP acmag = 0
alter IICN acmag = 0

* ------------------------------------------------------------------------------
* Middlebrook double injection, T = (P Q - 1) / (P + Q + 2)
* ------------------------------------------------------------------------------

* P = -vy/vx from the voltage run, Q = iy/ix from the current run
let gref = {$dmv}.i(VSD)
let vy = {$dmv}.v(bbp) - {$dmv}.v(bbn)
let p = -vy / (vy + 2)
let ix = gref * ({$dmi}.v(bbp) - {$dmi}.v(xbb.sumn) - {$dmi}.v(bbn) + {$dmi}.v(xbb.sump))
let q = (2 - ix) / ix
let tdm = (p * q - 1) / (p + q + 2)

let gref = {$cmv}.i(VSC)
let vy = ({$cmv}.v(bbp) + {$cmv}.v(bbn)) / 2
let p = -vy / (vy + 1)
let ix = gref * ({$cmi}.v(bbp) + {$cmi}.v(bbn) - 2 * {$cmi}.v(xbb.cmsense))
let q = (2 - ix) / ix
let tcm = (p * q - 1) / (p + q + 2)

* ------------------------------------------------------------------------------
* Phase margins
* ------------------------------------------------------------------------------

let tdm_db = db(tdm)
let tdm_deg = 180 / pi * cph(tdm)
let tcm_db = db(tcm)
let tcm_deg = 180 / pi * cph(tcm)
meas ac dm_dc find tdm_db at=1k
meas ac cm_dc find tcm_db at=1k
meas ac fc_dm when tdm_db = 0 fall=1
meas ac fc_cm when tcm_db = 0 fall=1
meas ac ph_dm find tdm_deg at=fc_dm
meas ac ph_cm find tcm_deg at=fc_cm
let pm_dm_deg = 180 + ph_dm
let pm_cm_deg = 180 + ph_cm
let pm_deg = min(pm_dm_deg, pm_cm_deg)
let dm_loop_db = dm_dc
let cm_loop_db = cm_dc
let fc_dm_mhz = fc_dm / 1e6
let fc_cm_mhz = fc_cm / 1e6

echo "dm_loop_db = $&dm_loop_db"
echo "cm_loop_db = $&cm_loop_db"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_deg = $&pm_deg"

* ------------------------------------------------------------------------------
* Step settling
* ------------------------------------------------------------------------------

* The settling time of an edge is the last instant at which BBP-BBN lies
* more than a tenth of the step from its final value. It is read from the
* whole waveform, so a ring that comes back out of the band counts.
tran 2n $&t_end 0 2n
let bb = v(bbp) - v(bbn)
let t_low = t_up - 0.2u
let t_high = t_down - 0.2u
let t_final = t_end - 0.2u
meas tran bb_low avg bb from=$&t_low to=$&t_up
meas tran bb_high avg bb from=$&t_high to=$&t_down
meas tran bb_final avg bb from=$&t_final to=$&t_end
let swing = bb_high - bb_low
let band = 0.1 * abs(swing)

let outside = abs(bb - bb_high) gt band
let late = time * outside
meas tran t_rise_last max late from=$&t_up to=$&t_down
let outside = abs(bb - bb_final) gt band
let late = time * outside
meas tran t_fall_last max late from=$&t_down to=$&t_end

let settle_rise_us = (t_rise_last - t_up) * 1e6
let settle_fall_us = (t_fall_last - t_down) * 1e6
let settle_us = max(settle_rise_us, settle_fall_us)
let step_gain_db = db(swing / (2 * v_step))
echo "step_gain_db = $&step_gain_db"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
echo "settle_us = $&settle_us"
.endc

.end
