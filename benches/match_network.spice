* ==============================================================================
* match_network.spice  off-chip three-part match, centred between the corners
* ==============================================================================

* From the antenna: a series capacitor and a shunt coil, then the series coil
* to RFIN. The series coil leaves the chip's input slightly capacitive, and the
* high-pass section on the antenna side lifts what remains to 50 ohm. Holding
* the series coil at 18 nH rather than the 26.6 nH that a shunt capacitor on
* the antenna side needs cuts the shift of its 5% error by a third.
* Both coils have a Q of 30 at the carrier. The error parameters move each
* part within its tolerance and are zero in every bench but the tolerance box.
* capacitor_error is in farads, the coils' errors are fractions.
.subckt match_network port rfin capacitor_error=0 shunt_coil_error=0
+ series_coil_error=0
.param cseries = 11p
.param lshunt  = 9.1n
.param lseries = 18n
.param qcoil   = 30
.param fcoil   = 915meg
.param lshunt_actual  = {lshunt*(1 + shunt_coil_error)}
.param lseries_actual = {lseries*(1 + series_coil_error)}

* High-pass section
CSERIES port    tap     {cseries + capacitor_error}
LSHUNT  tap     shunt   {lshunt_actual}
RSHUNT  shunt   0       {2*3.14159265*fcoil*lshunt_actual/qcoil}

* Series coil
LSERIES tap     coil    {lseries_actual}
RSERIES coil    rfin    {2*3.14159265*fcoil*lseries_actual/qcoil}
.ends match_network
