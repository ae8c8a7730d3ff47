* ==============================================================================
* bleepwake.spice      receiver macro, front end and controller
* ==============================================================================

* The controller runs in d_cosim through the model bw_ctrl_shell, which
* the bench defines because its library path is the bench's to give.

.subckt bleepwake VDD VSS VSSRF RFIN PD CLK READY DOUT WAKE

XAFE VDD VSS VSSRF RFIN PD BIASOK CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH THREN
+ READYI DOUTI WAKEI READY DOUT WAKE VDDD bw_afe

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

AIN  [CLK BIASOK CMP] [clk_d rst_n_d cmp_d] bw_logic_in
ACTL [clk_d rst_n_d cmp_d]
+    [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    bw_ctrl_shell
AOUT [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    [TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH THREN READYI DOUTI WAKEI] bw_logic_out

* One threshold at half the rail, so a slow edge gives no unknown state
.model bw_logic_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* Standard-cell outputs with 1 ns edges
.model bw_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends bleepwake
