* bw_lna input match and front gain with the off-chip L match
* ==============================================================================
* match.sp             S11 over 902 to 928 MHz, gain to the detector input
* ==============================================================================

.include $ROOT/benches/match_network.spice

* ------------------------------------------------------------------------------
* Supply and bias currents
* ------------------------------------------------------------------------------
VDD     vdda    0       {vdd}
ILNA    vdda    iblna   10u
IDET    vdda    ibdet   2u

* ------------------------------------------------------------------------------
* Antenna port and match
* ------------------------------------------------------------------------------
* An open-circuit amplitude of 2 makes the available port voltage 1, so
* S11 is v(port) - 1.
VANT    antenna 0       dc 0 ac 2
RANT    antenna port    50
XMATCH  port    rfin    match_network

* ------------------------------------------------------------------------------
* RF stage and detector
* ------------------------------------------------------------------------------
XLNA    vdda 0 rfin rfout iblna 0 bw_lna
XDET    vdda 0 rfout envp envn ibdet bw_envdet

* baseband amplifier input resistors
RINP    envp    middle  200k
RINN    envn    middle  200k
VMID    middle  0       {vdd/2}

.save v(port) v(rfout)

.control
ac lin 27 902meg 928meg
let s11_db = db(v(port) - 1)
meas ac s11_worst max s11_db
meas ac av_carrier find vdb(rfout) at=915meg
echo "s11_max_db = $&s11_worst"
echo "av_db = $&av_carrier"
.endc

.end
