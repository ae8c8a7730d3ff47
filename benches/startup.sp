* bleepwake bias start-up from a supply ramp and from PD release
* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Copy a sees VDD ramp from 0 in t_ramp with PD low. Copy b sits in
* power-down until t_pd. Copy c is powered throughout and gives the steady
* currents that the others must reach. Copy d runs from the start and is
* powered down from t_off for w_off, too short for its 1 nF on VDDA to
* drain, so it restarts with the rail still up.
.param t_ramp = 10u
.param t_pd   = 12u
.param t_off  = 4u
.param w_off  = 1u
.param t_edge = 1n
.param t_stop = 20u
.param t_avg  = 18u
.csparam t_pd   = {t_pd}
.csparam t_on   = {t_off + w_off}
.csparam w_off  = {w_off}
.csparam t_stop = {t_stop}
.csparam t_avg  = {t_avg}
.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supplies and power-down
* ------------------------------------------------------------------------------

VDDA_RAMP vdd_a 0 PWL(0 0 {t_ramp} {vdd})
VDDB      vdd_b 0 {vdd}
VDDC      vdd_c 0 {vdd}
VDDD      vdd_d 0 {vdd}

VPDA pd_a_s 0 0
RPDA pd_a_s pd_a 1k
VPDB pd_b_s 0 PWL(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
RPDB pd_b_s pd_b 1k
VPDC pd_c_s 0 0
RPDC pd_c_s pd_c 1k
VPDD pd_d_s 0 PWL(0 0 {t_off} 0 {t_off + t_edge} {vdd} {t_off + w_off} {vdd}
+ {t_off + w_off + t_edge} 0)
RPDD pd_d_s pd_d 1k

* ------------------------------------------------------------------------------
* Macro copies
* ------------------------------------------------------------------------------

XPWRA vdd_a 0 pd_a vdda_a vddd_a 0 0 0 ready_a dout_a wake_a pdbias_a bw_pwr
XBIASA vdda_a 0 iblna_a ibdet_a ibbb_a ibcmp_a itrim_a biasok_a pdbias_a
+ bw_bias

XPWRB vdd_b 0 pd_b vdda_b vddd_b 0 0 0 ready_b dout_b wake_b pdbias_b bw_pwr
XBIASB vdda_b 0 iblna_b ibdet_b ibbb_b ibcmp_b itrim_b biasok_b pdbias_b
+ bw_bias

XPWRC vdd_c 0 pd_c vdda_c vddd_c 0 0 0 ready_c dout_c wake_c pdbias_c bw_pwr
XBIASC vdda_c 0 iblna_c ibdet_c ibbb_c ibcmp_c itrim_c biasok_c pdbias_c
+ bw_bias

XPWRD vdd_d 0 pd_d vdda_d vddd_d 0 0 0 ready_d dout_d wake_d pdbias_d bw_pwr
XBIASD vdda_d 0 iblna_d ibdet_d ibbb_d ibcmp_d itrim_d biasok_d pdbias_d
+ bw_bias

* ------------------------------------------------------------------------------
* Rail loads and decoupling
* ------------------------------------------------------------------------------

CDA_A vdda_a 0 1n
CDA_B vdda_b 0 1n
CDA_C vdda_c 0 1n
CDA_D vdda_d 0 1n
CDD_A vddd_a 0 100p
CDD_B vddd_b 0 100p
CDD_C vddd_c 0 100p
CDD_D vddd_d 0 100p
RDD_A vddd_a 0 100k
RDD_B vddd_b 0 100k
RDD_C vddd_c 0 100k
RDD_D vddd_d 0 100k

CRDY_A ready_a 0 1p
CDO_A  dout_a  0 1p
CWK_A  wake_a  0 1p
CRDY_B ready_b 0 1p
CDO_B  dout_b  0 1p
CWK_B  wake_b  0 1p
CRDY_C ready_c 0 1p
CDO_C  dout_c  0 1p
CWK_C  wake_c  0 1p
CRDY_D ready_d 0 1p
CDO_D  dout_d  0 1p
CWK_D  wake_d  0 1p

* ------------------------------------------------------------------------------
* Receiving diodes
* ------------------------------------------------------------------------------

* Each reference ends in a diode nfet_01v8 as in its block. IBBB and ITRIM
* pass zero-volt sources so that their currents can be read.
.subckt bias_diode port vss
XD port port vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

XLNA_A iblna_a 0 bias_diode
XDET_A ibdet_a 0 bias_diode
VBB_A  ibbb_a ibbb_a_d 0
XBB_A  ibbb_a_d 0 bias_diode
XCMP_A ibcmp_a 0 bias_diode
VTR_A  itrim_a itrim_a_d 0
XTRM_A itrim_a_d 0 bias_diode

XLNA_B iblna_b 0 bias_diode
XDET_B ibdet_b 0 bias_diode
VBB_B  ibbb_b ibbb_b_d 0
XBB_B  ibbb_b_d 0 bias_diode
XCMP_B ibcmp_b 0 bias_diode
VTR_B  itrim_b itrim_b_d 0
XTRM_B itrim_b_d 0 bias_diode

XLNA_C iblna_c 0 bias_diode
XDET_C ibdet_c 0 bias_diode
VBB_C  ibbb_c ibbb_c_d 0
XBB_C  ibbb_c_d 0 bias_diode
XCMP_C ibcmp_c 0 bias_diode
VTR_C  itrim_c itrim_c_d 0
XTRM_C itrim_c_d 0 bias_diode

XLNA_D iblna_d 0 bias_diode
XDET_D ibdet_d 0 bias_diode
VBB_D  ibbb_d ibbb_d_d 0
XBB_D  ibbb_d_d 0 bias_diode
XCMP_D ibcmp_d 0 bias_diode
VTR_D  itrim_d itrim_d_d 0
XTRM_D itrim_d_d 0 bias_diode

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(pd_b) v(vdda_b) v(vddd_b) v(biasok_a) v(biasok_b) i(VBB_A) i(VBB_B) i(VBB_C) i(VTR_A) i(VTR_B) i(VTR_C)
+ v(pd_d) v(biasok_d) i(VBB_D) i(VTR_D)

.control
tran 5n $&t_stop
let half = vsupply/2
let high = 0.95*vsupply

* BIASOK may glitch while the ramp is low, so its last rise counts
meas tran t_ramp_s when v(biasok_a)=$&half rise=last
meas tran t_pd_s trig v(pd_b) val=$&half fall=1 targ v(biasok_b) val=$&half rise=last
meas tran t_vdda_s trig v(pd_b) val=$&half fall=1 targ v(vdda_b) val=$&high rise=1
meas tran t_vddd_s trig v(pd_b) val=$&half fall=1 targ v(vddd_b) val=$&high rise=1
meas tran t_repd_s trig v(pd_d) val=$&half fall=1 targ v(biasok_d) val=$&half rise=last

* BIASOK is the controller's reset, so it must stay low through copy d's
* power-down
let t_low_from = t_on - 0.9*w_off
meas tran biasok_d_off max v(biasok_d) from=$&t_low_from to=$&t_on

meas tran ibbb_a avg i(VBB_A) from=$&t_avg to=$&t_stop
meas tran ibbb_b avg i(VBB_B) from=$&t_avg to=$&t_stop
meas tran ibbb_c avg i(VBB_C) from=$&t_avg to=$&t_stop
meas tran itrim_a avg i(VTR_A) from=$&t_avg to=$&t_stop
meas tran itrim_b avg i(VTR_B) from=$&t_avg to=$&t_stop
meas tran itrim_c avg i(VTR_C) from=$&t_avg to=$&t_stop
meas tran ibbb_d avg i(VBB_D) from=$&t_avg to=$&t_stop
meas tran itrim_d avg i(VTR_D) from=$&t_avg to=$&t_stop
meas tran biasok_a_end find v(biasok_a) at=$&t_stop
meas tran biasok_b_end find v(biasok_b) at=$&t_stop
meas tran biasok_d_end find v(biasok_d) at=$&t_stop

let error_a = abs(ibbb_a/ibbb_c - 1)
let error_b = abs(ibbb_b/ibbb_c - 1)
let error_d = abs(ibbb_d/ibbb_c - 1)
let trim_error_a = abs(itrim_a/itrim_c - 1)
let trim_error_b = abs(itrim_b/itrim_c - 1)
let trim_error_d = abs(itrim_d/itrim_c - 1)
let bias_started = (biasok_a_end gt 0.9*vsupply) & (biasok_b_end gt 0.9*vsupply) & (error_a lt 0.2) & (error_b lt 0.2) & (ibbb_c gt 1u)
let restarted = (biasok_d_off lt half) & (biasok_d_end gt 0.9*vsupply) & (error_d lt 0.2) & (trim_error_d lt 0.2)
let trim_started = (trim_error_a lt 0.2) & (trim_error_b lt 0.2) & (itrim_c gt 0.5u)
let started = bias_started & trim_started & restarted
let t_biasok_ramp_us = t_ramp_s*1e6
let t_biasok_pd_us = t_pd_s*1e6
let t_biasok_repd_us = t_repd_s*1e6
let t_rails_us = (t_vdda_s + (t_vddd_s - t_vdda_s)*(t_vddd_s gt t_vdda_s))*1e6
let ibbb_ua = ibbb_c*1e6
let itrim_ua = itrim_c*1e6

echo "started = $&started"
echo "t_biasok_ramp_us = $&t_biasok_ramp_us"
echo "t_biasok_pd_us = $&t_biasok_pd_us"
echo "t_biasok_repd_us = $&t_biasok_repd_us"
echo "t_rails_us = $&t_rails_us"
echo "ibbb_ua = $&ibbb_ua"
echo "itrim_ua = $&itrim_ua"
.endc

.end
