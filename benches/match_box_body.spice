* ==============================================================================
* match_box_body.spice S11 of the fixed match over its parts' tolerances
* ==============================================================================

* The including deck sets lgnd, the inductance of the RF stage's ground
* return.

.include $ROOT/benches/match_network.spice
.include $ROOT/benches/rf_pad.spice

* ------------------------------------------------------------------------------
* One case of the box
* ------------------------------------------------------------------------------
* Each case is a whole copy of the port, match, pad, RF stage and detector, so
* the nine cases share one operating point and one AC run.
.subckt box_case vdda coil=0 shunt=0 pad=0
ILNA    vdda    iblna   10u
IDET    vdda    ibdet   4u

* An open-circuit amplitude of 2 makes the available port voltage 1, so
* S11 is v(port) - 1.
VANT    antenna 0       dc 0 ac 2
RANT    antenna port    50
XMATCH  port    rfin    match_network   coil_error={coil} shunt_error={shunt}
XPAD    rfin    vdda    0       rf_pad  pad_error={pad}

XLNA    vdda vssrf rfin rfout iblna 0 bw_lna
LGND    vssrf   0       {lgnd}
XDET    vdda 0 rfout envp envn ibdet bw_envdet

* The baseband amplifier's input resistors, as in the match bench
XRINP   sum envp 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
XRINN   sum envn 0 sky130_fd_pr__res_high_po_0p35 L=29.1 mult=1 m=1
.ends box_case

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VDD     vdda    0       {vdd}

* ------------------------------------------------------------------------------
* Tolerance box
* ------------------------------------------------------------------------------
* Coil +-5%, shunt capacitor +-0.1 pF and pad metal (CPAD) +-0.1 pF. Each
* corner is named by its coil, shunt capacitor and pad, in that order.
XCENTRE             vdda box_case
XLOW_LOW_LOW        vdda box_case coil=-0.05 shunt=-0.1p pad=-0.1p
XLOW_LOW_HIGH       vdda box_case coil=-0.05 shunt=-0.1p pad=0.1p
XLOW_HIGH_LOW       vdda box_case coil=-0.05 shunt=0.1p  pad=-0.1p
XLOW_HIGH_HIGH      vdda box_case coil=-0.05 shunt=0.1p  pad=0.1p
XHIGH_LOW_LOW       vdda box_case coil=0.05  shunt=-0.1p pad=-0.1p
XHIGH_LOW_HIGH      vdda box_case coil=0.05  shunt=-0.1p pad=0.1p
XHIGH_HIGH_LOW      vdda box_case coil=0.05  shunt=0.1p  pad=-0.1p
XHIGH_HIGH_HIGH     vdda box_case coil=0.05  shunt=0.1p  pad=0.1p

.save v(xcentre.port)
+ v(xlow_low_low.port)  v(xlow_low_high.port)  v(xlow_high_low.port)  v(xlow_high_high.port)
+ v(xhigh_low_low.port) v(xhigh_low_high.port) v(xhigh_high_low.port) v(xhigh_high_high.port)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
ac lin 27 902meg 928meg

let s11_db = vecmax(db(v(xcentre.port) - 1))
set worst = "$&s11_db"
set worst_case = "centre"
echo "case centre: $&s11_db dB"

foreach coil low high
  foreach shunt low high
    foreach pad low high
      let s11_db = vecmax(db(v(x{$coil}_{$shunt}_{$pad}.port) - 1))
      echo "case coil $coil, shunt $shunt, pad $pad: $&s11_db dB"
      if s11_db > $worst
        set worst = "$&s11_db"
        set worst_case = "coil $coil, shunt $shunt, pad $pad"
      end
    end
  end
end

echo "worst case: $worst_case"
echo "s11_max_db = $worst"
.endc
