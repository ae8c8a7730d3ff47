* bw_lna input match and front gain, 1 nH ground return

.param lgnd = 1n
.include $ROOT/benches/match_body.spice

.end
