* bw_lna S-parameters with bw_envdet as its load, 2 nH ground return

.param lgnd = 2n
.include $ROOT/benches/sparam_body.spice

.end
