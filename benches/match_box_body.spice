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
* the seventeen cases share one operating point and one AC run.
.subckt box_case vdda capacitor=0 shunt=0 series=0 pad=0
ILNA    vdda    iblna   10u
IDET    vdda    ibdet   4u

* An open-circuit amplitude of 2 makes the available port voltage 1, so
* S11 is v(port) - 1.
VANT    antenna 0       dc 0 ac 2
RANT    antenna port    50
XMATCH  port    rfin    match_network   capacitor_error={capacitor}
+ shunt_coil_error={shunt} series_coil_error={series}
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
* Series capacitor +-2% (0.22 pF, more than 0.1 pF), shunt coil +-5%, series
* coil +-5% and pad metal (CPAD) +-0.1 pF. Each corner is named by those four
* parts in that order.
XCENTRE               vdda box_case
XLOW_LOW_LOW_LOW      vdda box_case capacitor=-0.22p shunt=-0.05  series=-0.05  pad=-0.1p
XLOW_LOW_LOW_HIGH     vdda box_case capacitor=-0.22p shunt=-0.05  series=-0.05  pad=0.1p
XLOW_LOW_HIGH_LOW     vdda box_case capacitor=-0.22p shunt=-0.05  series=0.05   pad=-0.1p
XLOW_LOW_HIGH_HIGH    vdda box_case capacitor=-0.22p shunt=-0.05  series=0.05   pad=0.1p
XLOW_HIGH_LOW_LOW     vdda box_case capacitor=-0.22p shunt=0.05   series=-0.05  pad=-0.1p
XLOW_HIGH_LOW_HIGH    vdda box_case capacitor=-0.22p shunt=0.05   series=-0.05  pad=0.1p
XLOW_HIGH_HIGH_LOW    vdda box_case capacitor=-0.22p shunt=0.05   series=0.05   pad=-0.1p
XLOW_HIGH_HIGH_HIGH   vdda box_case capacitor=-0.22p shunt=0.05   series=0.05   pad=0.1p
XHIGH_LOW_LOW_LOW     vdda box_case capacitor=0.22p  shunt=-0.05  series=-0.05  pad=-0.1p
XHIGH_LOW_LOW_HIGH    vdda box_case capacitor=0.22p  shunt=-0.05  series=-0.05  pad=0.1p
XHIGH_LOW_HIGH_LOW    vdda box_case capacitor=0.22p  shunt=-0.05  series=0.05   pad=-0.1p
XHIGH_LOW_HIGH_HIGH   vdda box_case capacitor=0.22p  shunt=-0.05  series=0.05   pad=0.1p
XHIGH_HIGH_LOW_LOW    vdda box_case capacitor=0.22p  shunt=0.05   series=-0.05  pad=-0.1p
XHIGH_HIGH_LOW_HIGH   vdda box_case capacitor=0.22p  shunt=0.05   series=-0.05  pad=0.1p
XHIGH_HIGH_HIGH_LOW   vdda box_case capacitor=0.22p  shunt=0.05   series=0.05   pad=-0.1p
XHIGH_HIGH_HIGH_HIGH  vdda box_case capacitor=0.22p  shunt=0.05   series=0.05   pad=0.1p

.save v(xcentre.port)
+ v(xlow_low_low_low.port) v(xlow_low_low_high.port) v(xlow_low_high_low.port) v(xlow_low_high_high.port)
+ v(xlow_high_low_low.port) v(xlow_high_low_high.port) v(xlow_high_high_low.port) v(xlow_high_high_high.port)
+ v(xhigh_low_low_low.port) v(xhigh_low_low_high.port) v(xhigh_low_high_low.port) v(xhigh_low_high_high.port)
+ v(xhigh_high_low_low.port) v(xhigh_high_low_high.port) v(xhigh_high_high_low.port) v(xhigh_high_high_high.port)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
ac lin 27 902meg 928meg

let s11_db = vecmax(db(v(xcentre.port) - 1))
set worst = "$&s11_db"
set worst_case = "centre"
echo "case centre: $&s11_db dB"

foreach capacitor low high
  foreach shunt low high
    foreach series low high
      foreach pad low high
        let s11_db = vecmax(db(v(x{$capacitor}_{$shunt}_{$series}_{$pad}.port) - 1))
        echo "case capacitor $capacitor, shunt coil $shunt, series coil $series, pad $pad: $&s11_db dB"
        if s11_db > $worst
          set worst = "$&s11_db"
          set worst_case = "capacitor $capacitor, shunt coil $shunt, series coil $series, pad $pad"
        end
      end
    end
  end
end

echo "worst case: $worst_case"
echo "s11_max_db = $worst"
.endc
