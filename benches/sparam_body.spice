* ==============================================================================
* sparam_body.spice    RF stage two-port, 10 MHz to 6 GHz
* ==============================================================================

* The including deck sets lgnd, the inductance of the RF stage's ground
* return.

* ------------------------------------------------------------------------------
* Supply and bias currents
* ------------------------------------------------------------------------------
VDD     vdda    0       {vdd}
ILNA    vdda    iblna   10u
IDET    vdda    ibdet   4u

* ------------------------------------------------------------------------------
* RF stage and detector
* ------------------------------------------------------------------------------
.include $ROOT/benches/rf_pad.spice
XPAD    rfin    vdda    0       rf_pad
XLNA    vdda vssrf rfin rfout iblna 0 bw_lna
LGND    vssrf   0       {lgnd}
XDET    vdda 0 rfout envp envn ibdet bw_envdet

* The baseband amplifier's input resistors. It holds its two summing nodes
* together and draws no common-mode current through them, so they meet at
* one floating node.
XRINP   sum envp 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
XRINN   sum envn 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1

.include $ROOT/benches/sparam_ports.spice
