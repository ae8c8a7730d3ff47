* bw_lna input match and front gain, 2 nH ground return

.param lgnd = 2n
.include $ROOT/benches/match_body.spice

.end
