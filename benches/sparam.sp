* bw_lna S-parameters with bw_envdet as its load, 1 nH ground return

.param lgnd = 1n
.include $ROOT/benches/sparam_body.spice

.end
