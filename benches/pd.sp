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

.include $ROOT/netlist/bw_afe.spice
.include $ROOT/benches/match_network.spice

* The controller's outputs sit at 0 V with its rail off
XAFE vdd 0 0 rfin pd biasok cmp 0 0 0 0 0 0 0 readyi douti wakei ready dout wake vddd
+ bw_afe

RSRC port 0 50
XMATCH port rfin match_network

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* The controller's leakage, so the VDDD header sees the full supply
RDD vddd 0 100k

CRDY ready 0 1p
CDO  dout  0 1p
CWK  wake  0 1p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save i(VDD) v(xafe.vdda) v(vddd)

.control
tran 20n $&t_stop

meas tran idd_a avg i(VDD) from=$&t_avg to=$&t_stop
meas tran vdda_end find v(xafe.vdda) at=$&t_stop
meas tran vddd_end find v(vddd) at=$&t_stop

let idd_ua = -idd_a*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
