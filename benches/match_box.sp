* bw_lna input match over the parts' tolerance box, 1 nH ground return

.param lgnd = 1n
.include $ROOT/benches/match_box_body.spice

.end
