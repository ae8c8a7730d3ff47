# ==============================================================================
# bw_lna.tcl           RF stage layout, input device in one row
# ==============================================================================

# Series resistor at the gate
set r1_w 30
set r1_l 0.9

# Input device fingers and the half length of their row
set input_nf 70
set half_row [expr {$input_nf / 2 * 0.64}]

set cell   bw_lna
set outdir build/layout

source [file join [file dirname [info script]] draw.tcl]
open_cell

# Resistor segments in a row, returning the outer edges of their pads
proc chain {device xs y length} {
    set pad_in  [expr {$length / 2.0 - 0.055}]
    set pad_out [expr {$length / 2.0 + 2.05}]
    foreach x $xs {
        place $device $x $y
        rect metal1 [expr {$x - 0.16}] [expr {$y - $pad_out}] [expr {$x + 0.16}] [expr {$y - $pad_in}]
        rect metal1 [expr {$x - 0.16}] [expr {$y + $pad_in}] [expr {$x + 0.16}] [expr {$y + $pad_out}]
    }
    return [list [expr {$y - $pad_out}] [expr {$y + $pad_out}]]
}

proc link {xa xb y0} {
    rect metal1 [expr {$xa - 0.16}] $y0 [expr {$xb + 0.16}] [expr {$y0 + 0.5}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set input     [device sky130_fd_pr__nfet_01v8_lvt [list w 5 l 0.35 nf $input_nf guard 1 topc 1 botc 0]]
set replica   [device sky130_fd_pr__nfet_01v8_lvt {w 5.6 l 0.35 nf 1 guard 1 topc 1 botc 0}]
set cascode   [device sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.25 nf 6 guard 1 topc 0 botc 1}]
set series    [device sky130_fd_pr__res_high_po_5p73 [list w $r1_w l $r1_l guard 0]]
set load_res  [device sky130_fd_pr__res_high_po_2p85 {l 13 guard 0}]
set bias_res  [device sky130_fd_pr__res_high_po_0p35 {l 18 guard 0}]
set upper_res [device sky130_fd_pr__res_high_po_0p35 {l 19 guard 0}]
set lower_res [device sky130_fd_pr__res_high_po_0p35 {l 19 guard 0}]
set input_cap [device sky130_fd_pr__cap_mim_m3_1 {w 70 l 70}]
set decouple  [device sky130_fd_pr__cap_mim_m3_1 {w 20 l 20}]
set logic_n   [device sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 1 topc 1 botc 0}]
set logic_p   [device sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 1 topc 0 botc 1}]
set pulldown  [device sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 1 topc 1 botc 0}]

# ------------------------------------------------------------------------------
# Input device and ground return
# ------------------------------------------------------------------------------

set mx 60.0
set my 8.0
place $input $mx $my

# sources straight down into the VSS bus, which also holds the ring
for {set j 0} {$j <= $input_nf} {incr j} {
    set x [expr {$mx + ($j - $input_nf / 2) * 0.64}]
    if {$j % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] 4.8 [expr {$x + 0.115}] [expr {$my - 2.6}]
    } else {
        cut via1 [expr {$x - 0.13}] [expr {$my - 1.3}] [expr {$x + 0.13}] [expr {$my + 0.1}] 0
    }
}
# The bus steps down under the replica, whose longer finger reaches lower
rect metal1 5.8 0.5 148.0 4.44
rect metal1 9.2 0.5 148.0 5.04
rect mcon [expr {$mx - $half_row - 0.5}] 4.785 [expr {$mx + $half_row + 0.5}] 4.955
cut via1 6.0 0.8 147.8 4.1
rect metal2 5.8 0.5 148.0 4.4

# drains on a metal2 strap low over the row, away from the gate bus, and on
# to the cascode
set cx 101.0
rect metal2 [expr {$mx - $half_row - 0.2}] [expr {$my - 1.4}] [expr {$cx + 0.8}] [expr {$my + 0.2}]

# gate strap and gate bus
set gate_y0 [expr {$my + 2.5}]
set gate_y1 [expr {$my + 5.4}]
rect metal1 [expr {$mx - $half_row - 0.15}] [expr {$my + 2.505}] [expr {$mx + $half_row + 0.15}] [expr {$my + 2.965}]
cut via1 [expr {$mx - $half_row}] [expr {$my + 2.56}] [expr {$mx + $half_row}] [expr {$my + 2.91}] 0
rect metal2 11.6 $gate_y0 [expr {$mx + $half_row + 0.2}] $gate_y1

# ------------------------------------------------------------------------------
# Series resistor beside the gate and input capacitor
# ------------------------------------------------------------------------------

set r1_y [expr {$gate_y1 + 1.0 + $r1_l / 2.0 + 2.02}]
place $series $mx $r1_y
set pad_in  [expr {$r1_l / 2.0 - 0.025}]
set pad_out [expr {$r1_l / 2.0 + 2.02}]
set half_w  [expr {$r1_w / 2.0 - 0.3}]

rect metal2 [expr {$mx - $half_w}] $gate_y1 [expr {$mx + $half_w}] [expr {$r1_y - $pad_in}]
cut via1 [expr {$mx - $half_w + 0.1}] [expr {$r1_y - $pad_out + 0.15}] \
         [expr {$mx + $half_w - 0.1}] [expr {$r1_y - $pad_in - 0.15}] 0
foreach type {via1 via2 via3} {
    cut $type [expr {$mx - $half_w + 0.1}] [expr {$r1_y + $pad_in + 0.15}] \
              [expr {$mx + $half_w - 0.1}] [expr {$r1_y + $pad_out - 0.15}]
}

set cap_y [expr {$r1_y + $pad_out + 4.5 + 35.2}]
place $input_cap $mx $cap_y 180
rect metal4 [expr {$mx - $half_w}] [expr {$r1_y + $pad_in}] [expr {$mx + $half_w}] [expr {$cap_y - 34.0}]

# ------------------------------------------------------------------------------
# Cascode and load
# ------------------------------------------------------------------------------

set cy 19.0
place $cascode $cx $cy

# sources and drains on straps at opposite ends, to keep RFOUT off the middle node
foreach j {0 1 2 3 4 5 6} {
    set x [expr {$cx + ($j - 3) * 0.54}]
    if {$j % 2 == 0} {
        cut via1 [expr {$x - 0.13}] [expr {$cy - 2.4}] [expr {$x + 0.13}] [expr {$cy - 1.4}] 0
    } else {
        cut via1 [expr {$x - 0.13}] [expr {$cy + 1.4}] [expr {$x + 0.13}] [expr {$cy + 2.4}] 0
    }
}
rect metal2 [expr {$cx - 1.9}] [expr {$cy - 2.5}] [expr {$cx + 1.9}] [expr {$cy - 1.3}]
cut via2 [expr {$cx - 1.7}] [expr {$cy - 2.4}] [expr {$cx + 1.7}] [expr {$cy - 1.4}] 0
rect metal3 [expr {$cx - 1.9}] [expr {$cy - 2.5}] [expr {$cx + 1.9}] [expr {$cy - 1.3}]
rect metal3 [expr {$cx - 0.8}] [expr {$my - 1.4}] [expr {$cx + 0.8}] [expr {$cy - 1.3}]
cut via2 [expr {$cx - 0.6}] [expr {$my - 1.2}] [expr {$cx + 0.6}] [expr {$my + 0.0}] 0

# body ring down to the VSS bus
rect locali [expr {$cx - 2.275}] 4.785 [expr {$cx - 1.975}] [expr {$cy - 3.2}]
rect mcon [expr {$cx - 2.21}] 4.785 [expr {$cx - 2.04}] 4.955

# gate contacts alternate ends at this length, so both straps are joined
rect metal1 [expr {$cx - 1.6}] [expr {$cy - 3.12}] [expr {$cx + 3.7}] [expr {$cy - 2.66}]
rect metal1 [expr {$cx - 1.6}] [expr {$cy + 2.66}] [expr {$cx + 2.9}] [expr {$cy + 3.12}]
rect metal1 [expr {$cx + 2.5}] [expr {$cy - 3.12}] [expr {$cx + 2.9}] [expr {$cy + 3.12}]
cut via1 [expr {$cx + 3.1}] [expr {$cy - 3.02}] [expr {$cx + 3.36}] [expr {$cy - 2.76}]
set casc_y0 [expr {$cy - 3.1}]
set casc_y1 [expr {$cy - 2.6}]
rect metal2 [expr {$cx + 2.9}] $casc_y0 132.0 $casc_y1

# drains up to the load
set ry 33.0
place $load_res $cx $ry
rect metal2 [expr {$cx - 1.9}] [expr {$cy + 1.3}] [expr {$cx + 1.9}] [expr {$cy + 2.5}]
rect metal2 [expr {$cx - 1.3}] [expr {$cy + 2.5}] [expr {$cx + 1.3}] [expr {$ry - 6.7}]
cut via1 [expr {$cx - 1.1}] [expr {$ry - 8.3}] [expr {$cx + 1.1}] [expr {$ry - 6.9}] 0
set rfout_pin [list [expr {$cx - 1.3}] [expr {$cy + 3.5}] [expr {$cx + 1.3}] [expr {$cy + 4.5}]]

# load to the VDDA bus
set vdda_y0 44.0
set vdda_y1 45.5
rect metal1 [expr {$cx - 1.4}] [expr {$ry + 6.475}] [expr {$cx + 1.4}] $vdda_y1
cut via1 [expr {$cx - 1.2}] [expr {$vdda_y0 + 0.2}] [expr {$cx + 1.2}] [expr {$vdda_y1 - 0.2}] 0
rect metal2 [expr {$cx - 1.5}] $vdda_y0 134.6 $vdda_y1

# ------------------------------------------------------------------------------
# Cascode gate divider and its capacitor
# ------------------------------------------------------------------------------

set dy 32.0
set upper {108.0 109.4 110.8 112.2 113.6 115.0 116.4}
set lower {117.8 119.2 120.6 122.0 123.4 124.8 126.2 127.6 129.0 130.4}
lassign [chain $upper_res $upper $dy 19] upper_bottom upper_top
lassign [chain $lower_res $lower $dy 19] lower_bottom lower_top

# upper chain from VDDA at the top, seven segments
foreach {a b} [lrange $upper 0 1] {link $a $b $upper_bottom}
foreach {a b} [lrange $upper 1 2] {link $a $b [expr {$upper_top - 0.5}]}
foreach {a b} [lrange $upper 2 3] {link $a $b $upper_bottom}
foreach {a b} [lrange $upper 3 4] {link $a $b [expr {$upper_top - 0.5}]}
foreach {a b} [lrange $upper 4 5] {link $a $b $upper_bottom}
foreach {a b} [lrange $upper 5 6] {link $a $b [expr {$upper_top - 0.5}]}
set x [lindex $upper 0]
rect metal1 [expr {$x - 0.16}] $upper_top [expr {$x + 0.16}] $vdda_y1
cut via1 [expr {$x - 0.13}] [expr {$vdda_y0 + 0.3}] [expr {$x + 0.13}] [expr {$vdda_y1 - 0.3}] 0

# lower chain from the cascode node at the bottom, ten segments
for {set i 0} {$i < 9} {incr i} {
    set a [lindex $lower $i]
    set b [lindex $lower [expr {$i + 1}]]
    if {$i % 2 == 0} {
        link $a $b [expr {$lower_top - 0.5}]
    } else {
        link $a $b $lower_bottom
    }
}
set x [lindex $lower end]
rect metal1 [expr {$x - 0.16}] 4.5 [expr {$x + 0.16}] $lower_bottom

# cascode node where the chains meet
link [lindex $upper end] [lindex $lower 0] $lower_bottom
set x [expr {([lindex $upper end] + [lindex $lower 0]) / 2.0}]
cut via1 [expr {$x - 0.13}] [expr {$lower_bottom + 0.12}] [expr {$x + 0.13}] [expr {$lower_bottom + 0.38}]
rect metal2 [expr {$x - 0.2}] $casc_y0 [expr {$x + 0.2}] [expr {$lower_bottom + 0.44}]

# capacitor over the divider
place $decouple 119.2 $dy
stack 112.0 [expr {($casc_y0 + $casc_y1) / 2.0}] metal2 metal4
rect metal4 111.75 [expr {$casc_y0}] 112.25 [expr {$dy - 9.4}]
rect metal4 129.63 2.0 130.11 [expr {$dy - 10.0}]
stack 129.87 2.5 metal2 metal4

# ------------------------------------------------------------------------------
# Replica bias
# ------------------------------------------------------------------------------

# The replica's finger is 0.6 um longer, so it sits 0.3 um lower to keep its
# gate contact in line with the input row's.
set bx 8.0
place $replica $bx [expr {$my - 0.3}]
foreach j {0 1} {
    set x [expr {$bx + ($j - 0.5) * 0.64}]
    if {$j % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] 4.3 [expr {$x + 0.115}] [expr {$my - 2.6}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$my + 2.2}] [expr {$x + 0.115}] [expr {$my + 2.6}]
    }
}
rect mcon [expr {$bx - 0.8}] 4.185 [expr {$bx + 0.8}] 4.355
rect metal1 [expr {$bx - 1.1}] [expr {$my + 2.505}] [expr {$bx + 1.075}] [expr {$my + 2.965}]

# bias resistor from the gate bus up, back down to the replica
set rx 12.0
set rb_y [expr {$gate_y0 + 11.05 - 0.5}]
lassign [chain $bias_res [list $rx] $rb_y 18] rb_bottom rb_top
cut via1 [expr {$rx - 0.13}] [expr {$gate_y0 + 0.2}] [expr {$rx + 0.13}] [expr {$rb_y - 9.1}] 0
rect metal2 4.6 [expr {$rb_top - 1.5}] [expr {$rx + 0.2}] [expr {$rb_top - 0.3}]
cut via1 [expr {$rx - 0.13}] [expr {$rb_top - 1.4}] [expr {$rx + 0.13}] [expr {$rb_top - 0.4}] 0
rect metal2 4.6 [expr {$my + 2.55}] 5.0 [expr {$rb_top - 0.3}]
rect metal2 4.6 [expr {$my + 2.55}] [expr {$bx - 0.3}] [expr {$my + 2.92}]
cut via1 [expr {$bx - 0.7}] [expr {$my + 2.605}] [expr {$bx - 0.44}] [expr {$my + 2.865}]

# ------------------------------------------------------------------------------
# Mute on SEARCH
# ------------------------------------------------------------------------------

set ly 8.0
set py 14.0
set inv1 137.0
set inv2 141.0
set pdx 145.0
set pdy 8.5

proc inverter {x ny py} {
    global logic_n logic_p
    place $logic_n $x $ny
    place $logic_p $x $py

    # sources to rings
    rect locali [expr {$x - 0.875}] [expr {$ny - 0.3}] [expr {$x - 0.135}] [expr {$ny + 0.0}]
    rect locali [expr {$x - 0.875}] [expr {$py - 0.2}] [expr {$x - 0.135}] [expr {$py + 0.5}]

    # gates joined
    rect metal1 [expr {$x - 0.145}] [expr {$ny + 0.255}] [expr {$x + 0.145}] [expr {$py - 0.525}]

    # drains joined on metal2 outside the rings
    rect metal1 [expr {$x + 0.105}] [expr {$ny - 1.3}] [expr {$x + 0.335}] [expr {$ny - 0.3}]
    cut via1 [expr {$x + 0.09}] [expr {$ny - 1.3}] [expr {$x + 0.35}] [expr {$ny - 1.04}]
    rect metal1 [expr {$x + 0.105}] [expr {$py + 0.6}] [expr {$x + 0.335}] [expr {$py + 1.8}]
    cut via1 [expr {$x + 0.09}] [expr {$py + 1.54}] [expr {$x + 0.35}] [expr {$py + 1.8}]
    rect metal2 [expr {$x + 0.09}] [expr {$ny - 1.3}] [expr {$x + 0.35}] [expr {$py + 1.8}]

    # n ring to VSS, p ring up to the VDDA feed
    rect metal1 [expr {$x - 0.81}] 4.8 [expr {$x - 0.39}] [expr {$ny - 0.735}]
    rect mcon [expr {$x - 0.75}] [expr {$ny - 0.965}] [expr {$x - 0.45}] [expr {$ny - 0.795}]
    rect metal1 [expr {$x - 0.81}] [expr {$py + 1.01}] [expr {$x - 0.39}] [expr {$py + 4.7}]
    rect mcon [expr {$x - 0.75}] [expr {$py + 1.07}] [expr {$x - 0.45}] [expr {$py + 1.24}]
    cut via1 [expr {$x - 0.73}] [expr {$py + 4.3}] [expr {$x - 0.47}] [expr {$py + 4.56}]
}
inverter $inv1 $ly $py
inverter $inv2 $ly $py

# VDDA feed down from the bus
rect metal2 133.8 [expr {$py + 4.2}] [expr {$inv2 - 0.3}] [expr {$py + 4.7}]
rect metal3 133.8 [expr {$py + 4.2}] 134.4 $vdda_y1
cut via2 133.96 [expr {$py + 4.25}] 134.24 [expr {$py + 4.65}] 0
cut via2 133.96 [expr {$vdda_y0 + 0.3}] 134.24 [expr {$vdda_y1 - 0.3}] 0

# SEARCH in, search_b to the second gate
rect metal1 135.0 [expr {$ly + 2.5}] [expr {$inv1 + 0.145}] [expr {$ly + 3.0}]
set search_pin [list 135.0 [expr {$ly + 2.5}] 135.6 [expr {$ly + 3.0}]]
rect metal2 [expr {$inv1 + 0.09}] [expr {$ly + 2.75}] 139.4 [expr {$ly + 3.35}]
cut via1 139.07 [expr {$ly + 2.92}] 139.33 [expr {$ly + 3.18}]
rect metal1 139.0 [expr {$ly + 2.8}] [expr {$inv2 + 0.145}] [expr {$ly + 3.3}]

# pulldown on the cascode gate
place $pulldown $pdx $pdy
rect locali [expr {$pdx - 0.875}] [expr {$pdy - 0.8}] [expr {$pdx - 0.135}] [expr {$pdy + 0.0}]
rect metal1 [expr {$pdx - 0.81}] 4.8 [expr {$pdx - 0.39}] [expr {$pdy - 1.485}]
rect mcon [expr {$pdx - 0.75}] [expr {$pdy - 1.715}] [expr {$pdx - 0.45}] [expr {$pdy - 1.545}]

# mute to its gate
rect metal2 [expr {$inv2 + 0.09}] [expr {$ly + 3.9}] [expr {$pdx + 0.2}] [expr {$ly + 4.4}]
rect metal1 [expr {$pdx - 0.2}] [expr {$pdy + 1.005}] [expr {$pdx + 0.2}] [expr {$ly + 4.46}]
cut via1 [expr {$pdx - 0.13}] [expr {$ly + 4.02}] [expr {$pdx + 0.13}] [expr {$ly + 4.28}]

# cascode to its drain, around the inverters
rect metal2 131.6 $casc_y0 132.0 [expr {$casc_y1 + 1.0}]
rect metal2 131.6 [expr {$casc_y1 + 0.5}] 146.5 [expr {$casc_y1 + 1.0}]
rect metal2 146.1 [expr {$pdy - 2.9}] 146.5 [expr {$casc_y1 + 1.0}]
rect metal1 [expr {$pdx + 0.105}] [expr {$pdy - 2.9}] [expr {$pdx + 0.335}] [expr {$pdy - 1.1}]
rect metal2 [expr {$pdx + 0.09}] [expr {$pdy - 2.9}] 146.5 [expr {$pdy - 2.4}]
cut via1 [expr {$pdx + 0.09}] [expr {$pdy - 2.8}] [expr {$pdx + 0.35}] [expr {$pdy - 2.54}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VDDA   metal2 [expr {$cx - 1.5}] $vdda_y0 [expr {$cx + 2.0}] $vdda_y1
pin VSS    metal2 20.0 0.5 24.0 4.4
pin RFIN   metal4 20.0 [expr {$cap_y - 8.0}] [expr {$mx - 35.43}] [expr {$cap_y + 8.0}]
pin RFOUT  metal2 {*}$rfout_pin
pin IBLNA  metal2 4.6 [expr {$my + 6.0}] 5.0 [expr {$my + 8.0}]
pin SEARCH metal1 {*}$search_pin

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir $outdir
gds write $outdir/$cell.gds
quit -noprompt
