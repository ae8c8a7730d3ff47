# ==============================================================================
# trim.tcl             offset trim search through the controller
# ==============================================================================

set root   [pwd]
set folder $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $::env($name)]} {
        puts stderr "trim: $name ($::env($name)) cannot be read"
        exit 1
    }
}
set shell [file join $root build shell bw_ctrl_shell.so]
if {![file readable $shell]} {
    puts stderr "trim: $shell is missing, run make shell first"
    exit 1
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The found code is held by bench multiplexers in front of the comparator's
# logic inputs, so the toggle voltages are taken in the same session and
# with the same mismatch draw as the search.
set deck [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
    @SHELL@ $shell @CORNER@ $corner @VDD@ $vdd \
    @HALF@ [expr {$vdd/2.0}]] {* bleepwake offset trim search at @CORNER@
.include @HEADER@
.include @NETLIST@
.model bw_ctrl_shell d_cosim simulation="@SHELL@"
.model bw_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bw_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------
* Supply, power-down and clock
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VPD  pd_s 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
RPD  pd_s pd 1k
VCLK clk_s 0 PULSE(0 {vdd} 0 2n 2n 123n 250n)
RCLK clk_s clk 100

* ------------------------------------------------------------------------------
* Receiver with the carrier off
* ------------------------------------------------------------------------------

XPWR  vdd 0 pd vdda vddd readyi douti wakei ready dout wake bw_pwr
XBIAS vdda 0 iblna ibdet ibbb ibcmp itrim biasok bw_bias
XLNA  vdda 0 rfin rfout iblna bw_lna
RSRC  rfin 0 50
XDET  vdda 0 rfout envp_det envn ibdet bw_envdet
VX    envp envp_det DC 0
XBB   vdda 0 envp envn bbp bbn ibbb bw_bbamp
XCMP  vdda vddd 0 bbp bbn trim4 trim3 trim2 trim1 trim0 search thren cmp ibcmp itrim bw_comp
CRDY  ready 0 1p

* ------------------------------------------------------------------------------
* Controller and hold multiplexers
* ------------------------------------------------------------------------------

AIN  [clk biasok cmp] [clk_d rst_n_d cmp_d] bw_logic_in
ACTL [clk_d rst_n_d cmp_d]
+    [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    bw_ctrl_shell
AOUT [trim4_d trim3_d trim2_d trim1_d trim0_d search_d thren_d ready_d dout_d wake_d]
+    [ctl4 ctl3 ctl2 ctl1 ctl0 ctls ctlt readyi douti wakei] bw_logic_out

VHOLD hold 0 DC 0
VH4 h4 0 DC 0
VH3 h3 0 DC 0
VH2 h2 0 DC 0
VH1 h1 0 DC 0
VH0 h0 0 DC 0
VHS hs 0 DC 0
VHT ht 0 DC 0
B4 trim4  0 V = v(hold) > 0.5 ? v(h4) : v(ctl4)
B3 trim3  0 V = v(hold) > 0.5 ? v(h3) : v(ctl3)
B2 trim2  0 V = v(hold) > 0.5 ? v(h2) : v(ctl2)
B1 trim1  0 V = v(hold) > 0.5 ? v(h1) : v(ctl1)
B0 trim0  0 V = v(hold) > 0.5 ? v(h0) : v(ctl0)
BS search 0 V = v(hold) > 0.5 ? v(hs) : v(ctls)
BT thren  0 V = v(hold) > 0.5 ? v(ht) : v(ctlt)

.control
set num_threads=1
save v(ready) v(cmp) v(ctl4) v(ctl3) v(ctl2) v(ctl1) v(ctl0)
let half = @HALF@

* search from PD release
tran 2n 16u 0 5n
meas tran t_ready when v(ready)=half rise=1
meas tran b4 find v(ctl4) at=15.9u
meas tran b3 find v(ctl3) at=15.9u
meas tran b2 find v(ctl2) at=15.9u
meas tran b1 find v(ctl1) at=15.9u
meas tran b0 find v(ctl0) at=15.9u
let code = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
echo "found_code = $&code"

* found code as levels, kept in variables because each analysis opens a
* plot of its own
foreach bit 4 3 2 1 0
  let level = @VDD@*(b$bit gt @HALF@)
  set found$bit = "$&level"
end

* toggle voltage at a held code, SEARCH and THREN low
alter vhold dc=1
alter vhs dc=0
alter vht dc=0

alter vh4 dc=$found4
alter vh3 dc=$found3
alter vh2 dc=$found2
alter vh1 dc=$found1
alter vh0 dc=$found0
dc vx -15m 15m 20u
meas dc toggle when v(cmp)=@HALF@ cross=1
echo "toggle_found = $&toggle"

alter vh4 dc=@VDD@
alter vh3 dc=0
alter vh2 dc=0
alter vh1 dc=0
alter vh0 dc=0
dc vx -15m 15m 20u
meas dc toggle when v(cmp)=@HALF@ cross=1
echo "toggle_16 = $&toggle"

alter vh3 dc=@VDD@
alter vh2 dc=@VDD@
alter vh1 dc=@VDD@
alter vh0 dc=@VDD@
dc vx -15m 15m 20u
meas dc toggle when v(cmp)=@HALF@ cross=1
echo "toggle_31 = $&toggle"

alter vh4 dc=0
alter vh3 dc=0
alter vh2 dc=0
alter vh1 dc=0
alter vh0 dc=0
dc vx -15m 15m 20u
meas dc toggle when v(cmp)=@HALF@ cross=1
echo "toggle_0 = $&toggle"
.endc
.end
}]
set deck [string map [list @ROOT@ $root] $deck]
set path [file join $folder trim.sp]
set channel [open $path w]
puts $channel $deck
close $channel

# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

if {[catch {exec ngspice -b $path 2>@1} log]} {
    # ngspice exits non-zero on some warnings, so judge by the figures below
}
set channel [open [file join $folder trim.log] w]
puts $channel $log
close $channel

foreach name {found_code toggle_found toggle_16 toggle_31 toggle_0} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        puts stderr "trim: no '$name = number' in trim.log"
        exit 1
    }
    set figure($name) $value
}
if {[regexp -line {^Error|error: } $log line]} {
    puts stderr "trim: ngspice reported: $line"
    exit 1
}

set residual [expr {abs($figure(toggle_found))*1e3}]
set pretrim  [expr {$figure(toggle_16)*1e3}]
set range    [expr {($figure(toggle_31) - $figure(toggle_0))/2*1e3}]
set step     [expr {($figure(toggle_31) - $figure(toggle_0))/31*1e3}]

puts "found_code = [expr {int($figure(found_code))}]"
puts [format "residual_mv = %.4f" $residual]
puts [format "pretrim_mv = %.4f" $pretrim]
puts [format "range_mv = %.4f" $range]
puts [format "step_mv = %.4f" $step]
