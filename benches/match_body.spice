* ==============================================================================
* match_body.spice     S11 over 902 to 928 MHz, gain to the detector input
* ==============================================================================

* The including deck sets lgnd, the inductance of the RF stage's ground
* return.

.include $ROOT/benches/match_network.spice
.include $ROOT/benches/rf_pad.spice

* ------------------------------------------------------------------------------
* Supply and bias currents
* ------------------------------------------------------------------------------
VDD     vdda    0       {vdd}
ILNA    vdda    iblna   10u
IDET    vdda    ibdet   4u

* ------------------------------------------------------------------------------
* Antenna port and match
* ------------------------------------------------------------------------------
* An open-circuit amplitude of 2 makes the available port voltage 1, so
* S11 is v(port) - 1.
VANT    antenna 0       dc 0 ac 2
RANT    antenna port    50
XMATCH  port    rfin    match_network
XPAD    rfin    vdda    0       rf_pad

* ------------------------------------------------------------------------------
* RF stage and detector
* ------------------------------------------------------------------------------
XLNA    vdda vssrf rfin rfout iblna 0 bw_lna
LGND    vssrf   0       {lgnd}
XDET    vdda 0 rfout envp envn ibdet bw_envdet

* The baseband amplifier's input resistors. It holds its two summing nodes
* together and draws no common-mode current through them, so they meet at
* one floating node.
XRINP   sum envp 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
XRINN   sum envn 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1

.save v(port) v(rfout)

.control
ac lin 27 902meg 928meg
let s11_db = db(v(port) - 1)
meas ac s11_worst max s11_db
meas ac av_carrier find vdb(rfout) at=915meg
echo "s11_max_db = $&s11_worst"
echo "av_db = $&av_carrier"
.endc
