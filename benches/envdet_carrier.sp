* bw_envdet envelope for a carrier at the -45 dBm level
* ==============================================================================
* envdet_carrier.sp    detector alone, carrier from the RF stage's load
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias current
* ------------------------------------------------------------------------------
VDD     vdda    0       {vdd}
IDET    vdda    ibdet   4u

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------
* The RF stage drives RFOUT through its 1.6 kohm load at 0.9 V. An open
* circuit peak of 75 mV gives about 41 mV at RFOUT at tt, the detector input
* at -45 dBm in the signal level budget. The carrier starts at t_on.
.param t_on   = 2u
.param t_stop = 3.5u
VRF     src     0       SIN(0.9 75m 915meg {t_on})
RSRC    src     rfout   1.6k

* ------------------------------------------------------------------------------
* Detector and the baseband amplifier's input resistors
* ------------------------------------------------------------------------------
* The amplifier holds its two summing nodes together and draws no common
* mode current through them, so the resistors meet at one floating node.
XDET    vdda 0 rfout envp envn ibdet bw_envdet
XRINP   sum envp 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
XRINN   sum envn 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1

* The AC-coupled gates drift by integration error at the default reltol
.option reltol=1e-5

.save v(envp) v(envn) v(rfout)

.control
tran 50p 3.5u 0 50p
let envelope = v(envp) - v(envn)
meas tran env_off avg envelope from=1.5u to=2.0u
meas tran env_on  avg envelope from=3.0u to=3.5u
meas tran rf_pp   pp v(rfout) from=3.0u to=3.5u
let env_mv = 1000*(env_on - env_off)
let rf_mv = 500*rf_pp
echo "env_mv = $&env_mv"
echo "rf_mv = $&rf_mv"
.endc

.end
