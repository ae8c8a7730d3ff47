* bleepwake supply current in power-down
* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The macro runs until t_pd, so the rails start full and bleed down behind
* the headers. The current is averaged over the last fifth of the run.
.param t_pd   = 2u
.param t_edge = 1n
.param t_stop = 200u
.param t_avg  = 160u
.csparam t_stop = {t_stop}
.csparam t_avg  = {t_avg}

* ------------------------------------------------------------------------------
* Supply, power-down and controller outputs
* ------------------------------------------------------------------------------

VDD vdd 0 {vdd}
VPD pd_s 0 PWL(0 0 {t_pd} 0 {t_pd + t_edge} {vdd})
RPD pd_s pd 1k

* The controller's rail is off, so its outputs sit at 0 V
VRDY readyi 0 0
VDO  douti  0 0
VWK  wakei  0 0

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

XPWR vdd 0 pd vdda vddd readyi douti wakei ready dout wake bw_pwr
XBIAS vdda 0 iblna ibdet ibbb ibcmp itrim biasok bw_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

CDA vdda 0 1n
RDD vddd 0 100k

CRDY ready 0 1p
CDO  dout  0 1p
CWK  wake  0 1p

.subckt bias_diode port vss
XD port port vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

XLNA iblna 0 bias_diode
XDET ibdet 0 bias_diode
XBB  ibbb  0 bias_diode
XCMP ibcmp 0 bias_diode
XTRM itrim 0 bias_diode

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save i(VDD) v(vdda) v(vddd)

.control
tran 20n $&t_stop

meas tran idd_a avg i(VDD) from=$&t_avg to=$&t_stop
meas tran vdda_end find v(vdda) at=$&t_stop
meas tran vddd_end find v(vddd) at=$&t_stop

let idd_ua = -idd_a*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
