* bleepwake wake-up, trim and pattern 1001 at {pin_dbm} dBm, CLK at {clk_mhz} MHz

.param p_in  = {pin_dbm}
.param f_clk = {clk_mhz*1e6}
.model bw_ctrl_shell d_cosim simulation="$ROOT/build/shell/bw_ctrl_shell.so"
.include $ROOT/benches/wake_body.spice

* ------------------------------------------------------------------------------
* Pattern
* ------------------------------------------------------------------------------

* Silence from PD release to the pattern, then idle 1 0 0 1 idle
VENV env 0 PWL(0 0 {t0 + t_bit} 0 {t0 + t_bit + t_edge} 1 {t0 + 2*t_bit} 1
+ {t0 + 2*t_bit + t_edge} 0 {t0 + 4*t_bit} 0 {t0 + 4*t_bit + t_edge} 1 {t0 + 5*t_bit} 1
+ {t0 + 5*t_bit + t_edge} 0)

.end
