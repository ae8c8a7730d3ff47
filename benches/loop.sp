* bw_bbamp loop gain, differential and common mode
* ==============================================================================
* loop.sp              baseband amplifier loop gain and phase margin
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD   vdda 0 {vdd}
IBBB  vdda ibbb  10u
IBCMP vdda ibcmp 5u
ITRIM vdda itrim 2u

* ------------------------------------------------------------------------------
* Detector stand-in, 0.9 V common mode behind 15 k a side
* ------------------------------------------------------------------------------

VCM   cm 0 0.9
VIN   dp cm dc 0 ac 0
EIN   dn cm dp cm -1
RSP   dp envp 15k
RSN   dn envn 15k

* ------------------------------------------------------------------------------
* Amplifier and its comparator load, logic inputs low
* ------------------------------------------------------------------------------

XBB   vdda 0 envp envn bbp bbn ibbb bw_bbamp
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
save v(bbp) v(bbn) v(xbb.sump) v(xbb.sumn) v(xbb.cmsense) i(VSD) i(VSC)

* closed-loop gain and bandwidth
alter VIN acmag = 0.5
ac dec 40 1k 1g
let gain = db(v(bbp) - v(bbn))
meas ac gain_10k find gain at=10k
let edge = gain_10k - 3
meas ac edge_hz when gain = edge fall=1
let gain_db = gain_10k
let bw_mhz = edge_hz / 1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
alter VIN acmag = 0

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
.endc

.end
