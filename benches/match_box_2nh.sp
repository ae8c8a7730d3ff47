* bw_lna input match over the parts' tolerance box, 2 nH ground return

.param lgnd = 2n
.include $ROOT/benches/match_box_body.spice

.end
