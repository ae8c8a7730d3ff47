* ==============================================================================
* rf_pad.spice         chip RF pad with its ESD diode pair
* ==============================================================================

* The chip gives RFIN its pad and a diode to each rail. Neither belongs to
* the macro, so the benches that carry the carrier hold them as LGND is held.
.subckt rf_pad PAD VDD VSS
CPAD    PAD     VSS     0.2p
XDN     VSS     PAD     sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=30
XDP     PAD     VDD     sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=30
.ends rf_pad
