* ==============================================================================
* rf_pad.spice         chip RF pad with its ESD diode pair
* ==============================================================================

* The chip gives RFIN its pad and a diode to each rail. Neither belongs to
* the macro, so the benches that carry the carrier hold them as LGND is held.
* Together they load RFIN with 0.31 to 0.36 pF over the corners.

* ------------------------------------------------------------------------------
* Pad metal
* ------------------------------------------------------------------------------
* A 70 um square bond pad on the full metal stack is 0.14 pF to the
* substrate (metal1 at 25.8 aF/um2 and 40.6 aF/um of edge, the kit's
* extraction values). The route from the pad to the diodes and the macro's
* pin adds about 0.06 pF. pad_error moves it within its tolerance and is
* zero in every bench but the tolerance box.

* ------------------------------------------------------------------------------
* ESD diodes
* ------------------------------------------------------------------------------
* Each diode is eight 0.5 um by 15 um stripes, 60 um2 of junction and 248 um
* of edge, about twice the edge that the 1.3 A peak of a 2 kV HBM discharge
* needs at 10 mA/um. The pad sits at 0 V, so the diode to VSS is at zero bias
* and carries most of the capacitance (0.09 pF at tt).

.subckt rf_pad PAD VDD VSS pad_error=0
CPAD    PAD     VSS     {0.2p + pad_error}
XDN     VSS     PAD     sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=248
XDP     PAD     VDD     sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=248
.ends rf_pad
