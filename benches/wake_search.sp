* bleepwake wake-up with a carrier during the search, pattern at {pin_dbm} dBm

.param p_in  = {pin_dbm}
.param f_clk = 4e6
.model bw_ctrl_shell d_cosim simulation="$ROOT/build/shell/bw_ctrl_shell.so"
.include $ROOT/benches/wake_body.spice

* ------------------------------------------------------------------------------
* Pattern
* ------------------------------------------------------------------------------

* A call already on the air holds the carrier on from 4.5 to 14.5 us after
* PD release, which covers the whole search at tt. Then idle 1 0 0 1 idle.
.param t_on  = {t_pd + 4.5u}
.param t_off = {t_pd + 14.5u}
VENV env 0 PWL(0 0 {t_on} 0 {t_on + t_edge} 1 {t_off} 1 {t_off + t_edge} 0
+ {t0 + t_bit} 0 {t0 + t_bit + t_edge} 1 {t0 + 2*t_bit} 1
+ {t0 + 2*t_bit + t_edge} 0 {t0 + 4*t_bit} 0 {t0 + 4*t_bit + t_edge} 1 {t0 + 5*t_bit} 1
+ {t0 + 5*t_bit + t_edge} 0)

.end
