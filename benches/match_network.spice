* ==============================================================================
* match_network.spice  off-chip L match, fixed at the typical corner
* ==============================================================================

* The pad's series real part is below 50 ohm, so the shunt capacitor sits on
* the antenna side of the coil. The coil has a Q of 30 at the carrier.
.subckt match_network port rfin
.param lmatch = 27.3n
.param cmatch = 2.85p
.param qcoil  = 30
.param fcoil  = 915meg
CSHUNT  port    0       {cmatch}
LCOIL   port    coil    {lmatch}
RCOIL   coil    rfin    {2*3.14159265*fcoil*lmatch/qcoil}
.ends match_network
