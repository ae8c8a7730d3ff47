* bw_lna S-parameters with a capacitor for its detector
* ==============================================================================
* lna_sparam.sp        RF stage alone, 10 MHz to 6 GHz, 1 nH ground return
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bias current and ground return
* ------------------------------------------------------------------------------
VDD     vdda    0       {vdd}
ILNA    vdda    iblna   10u
LGND    vss     0       1n

* ------------------------------------------------------------------------------
* RF stage and its load
* ------------------------------------------------------------------------------
XLNA    vdda vss rfin rfout iblna vss bw_lna

* The extracted detector's input at 915 MHz and tt, 158 fF
CDET    rfout   0       158f

.include $ROOT/benches/sparam_ports.spice

.end
