* ==============================================================================
* match_network.spice  off-chip L match, centred between the corners
* ==============================================================================

* The pad's series real part is below 50 ohm, so the shunt capacitor sits on
* the antenna side of the coil. The coil has a Q of 30 at the carrier.
* coil_error (a fraction) and shunt_error (farads) move the parts within
* their tolerances and are zero in every bench but the tolerance box.
.subckt match_network port rfin coil_error=0 shunt_error=0
.param lmatch = 26.6n
.param cmatch = 2.0p
.param qcoil  = 30
.param fcoil  = 915meg
.param lcoil  = {lmatch*(1 + coil_error)}
CSHUNT  port    0       {cmatch + shunt_error}
LCOIL   port    coil    {lcoil}
RCOIL   coil    rfin    {2*3.14159265*fcoil*lcoil/qcoil}
.ends match_network
