* ==============================================================================
* bw_afe.spice         analog front end, all leaves wired
* ==============================================================================

.subckt bw_afe VDD VSS VSSRF RFIN PD BIASOK CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SEARCH THREN READYI DOUTI WAKEI READY DOUT WAKE VDDD

* ------------------------------------------------------------------------------
* Headers and clamps
* ------------------------------------------------------------------------------

XPWR VDD VSS PD VDDA VDDD READYI DOUTI WAKEI READY DOUT WAKE PDBIAS bw_pwr

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XBIAS VDDA VSS IBLNA IBDET IBBB IBCMP ITRIM BIASOK PDBIAS bw_bias

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------

* The RF stage returns to its own ground pin, so the package's inductance
* sits in its source and not in the detector's reference.
XLNA  VDDA VSSRF RFIN RFOUT IBLNA SEARCH bw_lna
XDET  VDDA VSS RFOUT ENVP ENVN IBDET bw_envdet
XBB   VDDA VSS ENVP ENVN BBP BBN IBBB SEARCH bw_bbamp
XCMP  VDDA VDDD VSS BBP BBN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH THREN CMP IBCMP ITRIM
+ bw_comp

.ends bw_afe
