* ==============================================================================
* sparam_ports.spice   two-port ports, series resistor and sweep
* ==============================================================================

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* Port 2 is a source with its z0 at DC, so it sits behind a DC block to
* keep RFOUT at its bias point.
V1      rfin    0       dc 0 ac 1 portnum 1 z0 50
CBLOCK  rfout   port2   1u
V2      port2   0       dc 0 ac 1 portnum 2 z0 50

* ------------------------------------------------------------------------------
* Drawn series resistor
* ------------------------------------------------------------------------------
* XLNA.XR1 is res_high_po, W 30 um and L 0.9 um. Its value follows the kit
* model (head plus body with the body temperature coefficient) at this corner.
.param rs_w = 30
.param rs_l = 0.9
.param rs_weff = {rs_w - 0.001 + sw_polycd*2e6 + 2*sw_polycd}
.param rs_head = {345.8312*sw_poly_head_res/(rs_weff + 0.1558)}
.param rs_body = {sw_sky130_fd_pr__res_high_po_rs*(rs_l + 0.247)/rs_weff}
BRSERIES rseries 0 v = {rs_head} + {rs_body}*(1 + 0.514e-3*(temper - 30) + 0.122e-5*(temper - 30)^2)

.control
op
let rseries_ohm = v(rseries)
echo "rseries_ohm = $&rseries_ohm"

* 36 points a decade end at 5.995 GHz, where 40 would stop at 5.96 GHz
sp dec 36 10meg 6g

* wrs2p needs an Rbase vector, which sp does not make
let Rbase = 50
wrs2p lna.s2p
unlet Rbase
.endc
