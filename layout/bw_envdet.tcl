# ==============================================================================
# bw_envdet.tcl        detector layout, follower cross-quad
# ==============================================================================

# Follower device, nfet_01v8 or nfet_01v8_lvt at the same W, L and nf
set follower_model sky130_fd_pr__nfet_01v8

set cell   bw_envdet
set outdir build/layout

source [file join [file dirname [info script]] draw.tcl]
open_cell

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Each follower half is W 30 nf 4, with one dummy finger at each end. Four
# 7.5 um fingers rather than three of 10 um keep a source column at both
# ends of the row, so that the dummies short to the source.
set follower [device $follower_model {w 7.5 l 0.5 nf 6 guard 1}]
set bias_pfet [device sky130_fd_pr__pfet_01v8_lvt {w 8 l 1 nf 8 guard 1}]
set mirror_in   [device sky130_fd_pr__nfet_01v8 {w 4 l 12 nf 1 guard 1}]
set mirror_bias [device sky130_fd_pr__nfet_01v8 {w 2 l 12 nf 1 guard 1}]
set mirror_tail [device sky130_fd_pr__nfet_01v8 {w 6 l 12 nf 1 guard 1}]
set gate_len    5.0
set gate_res    [device sky130_fd_pr__res_high_po_0p35 [list l $gate_len guard 0]]
set coupling_cap [device sky130_fd_pr__cap_mim_m3_1 {w 26 l 26}]
set filter_cap   [device sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}]
set bias_cap     [device sky130_fd_pr__cap_mim_m3_1 {w 14 l 14}]

# ------------------------------------------------------------------------------
# Follower cross-quad
# ------------------------------------------------------------------------------

set qx 50.0
set qy 70.0
set px 4.6
set py 7.0
set pitch 0.79

# Gate contact rows, 0.16 um beyond the ends of the fingers
set gate_row 3.91

# Vertical metal3 lines in the gap between the pocket columns
set line(signal)  48.95
set line(ENVP)    49.65
set line(ENVN)    50.35
set line(replica) 51.05

proc line_rect {net y0 y1} {
    global line
    rect metal3 [expr {$line($net) - 0.2}] $y0 [expr {$line($net) + 0.2}] $y1
}

proc line_via2 {net y0 y1} {
    global line
    cut via2 [expr {$line($net) - 0.14}] $y0 [expr {$line($net) + 0.14}] $y1 0
}

proc line_via3 {net y} {
    global line
    cut via3 [expr {$line($net) - 0.16}] [expr {$y - 0.3}] \
             [expr {$line($net) + 0.16}] [expr {$y + 0.3}] 0
}

# One pocket with source and body on the lower strap and drain on VDDA
proc pocket {cx cy} {
    global follower pitch gate_row
    place $follower $cx $cy

    # body ring to the outer source columns
    rect locali [expr {$cx - 3.025}] [expr {$cy - 1.0}] [expr {$cx - 2.285}] [expr {$cy + 1.0}]
    rect locali [expr {$cx + 2.285}] [expr {$cy - 1.0}] [expr {$cx + 3.025}] [expr {$cy + 1.0}]

    # source strap below, drain strap above
    rect metal2 [expr {$cx - 2.6}] [expr {$cy - 3.7}] [expr {$cx + 2.6}] [expr {$cy - 0.9}]
    rect metal2 [expr {$cx - 2.6}] [expr {$cy + 0.9}] [expr {$cx + 2.6}] [expr {$cy + 3.7}]
    foreach column {0 1 2 3 4 5 6} {
        set x [expr {$cx + ($column - 3) * $pitch}]
        if {$column == 2 || $column == 4} {
            cut via1 [expr {$x - 0.13}] [expr {$cy + 1.0}] [expr {$x + 0.13}] [expr {$cy + 3.6}] 0
        } else {
            cut via1 [expr {$x - 0.13}] [expr {$cy - 3.6}] [expr {$x + 0.13}] [expr {$cy - 1.0}] 0
        }
    }

    # active gates, strapped at both ends
    set y0 [expr {$cy + $gate_row}]
    set y1 [expr {$cy - $gate_row}]
    rect metal1 [expr {$cx - 1.415}] $y0 [expr {$cx + 1.415}] [expr {$y0 + 0.46}]
    rect metal1 [expr {$cx - 1.415}] [expr {$y1 - 0.23}] [expr {$cx + 1.415}] $y1
    cut via1 [expr {$cx - 1.2}] [expr {$y0 + 0.04}] [expr {$cx + 1.2}] [expr {$y0 + 0.42}]

    # dummy gates to the source strap
    foreach finger {0 5} {
        set x [expr {$cx + ($finger - 2.5) * $pitch}]
        rect metal1 [expr {$x - 0.23}] [expr {$y1 - 0.46}] [expr {$x + 0.23}] $y1
        cut via1 [expr {$x - 0.13}] [expr {$y1 - 0.42}] [expr {$x + 0.13}] [expr {$y1 - 0.04}] 0
        rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.42}] [expr {$x + 0.13}] [expr {$cy - 3.6}]
    }
}

# A B on top, B A below: A is the signal follower, B the replica
set top    [expr {$qy + $py}]
set bottom [expr {$qy - $py}]
set left   [expr {$qx - $px}]
set right  [expr {$qx + $px}]
pocket $left  $top
pocket $right $top
pocket $left  $bottom
pocket $right $bottom

# deep n-well with its ring, and n-well bars between the pockets
set dnx 9.26
set dny 14.5
box values [expr {$qx - $dnx}]um [expr {$qy - $dny}]um [expr {$qx + $dnx}]um [expr {$qy + $dny}]um
sky130::deep_nwell_draw
rect nwell [expr {$qx - 0.5}] [expr {$qy - $dny}] [expr {$qx + 0.5}] [expr {$qy + $dny}]
rect nwell [expr {$qx - $dnx}] [expr {$qy - 0.5}] [expr {$qx + $dnx}] [expr {$qy + 0.5}]

# ring taps to metal1 on both sides
foreach side {-1 1} {
    set x [expr {$qx + $side * ($dnx + 0.03)}]
    rect metal1 [expr {$x - 0.145}] [expr {$qy - $dny}] [expr {$x + 0.145}] [expr {$qy + $dny}]
    rect mcon [expr {$x - 0.085}] [expr {$qy - $dny + 0.5}] [expr {$x + 0.085}] [expr {$qy + $dny - 0.5}]
}

# drain straps across each row, onto the ring
foreach cy [list $top $bottom] {
    rect metal2 [expr {$qx - $dnx - 0.3}] [expr {$cy + 0.9}] [expr {$qx + $dnx + 0.3}] [expr {$cy + 3.7}]
    foreach side {-1 1} {
        set x [expr {$qx + $side * ($dnx + 0.03)}]
        cut via1 [expr {$x - 0.13}] [expr {$cy + 1.0}] [expr {$x + 0.13}] [expr {$cy + 3.6}] 0
    }
}

# source straps into the gap; the lower row enters at two heights
rect metal2 [expr {$left + 2.6}] [expr {$top - 3.7}] [expr {$line(ENVP) + 0.2}] [expr {$top - 0.9}]
line_via2 ENVP [expr {$top - 3.5}] [expr {$top - 1.1}]
rect metal2 [expr {$line(ENVN) - 0.2}] [expr {$top - 3.7}] [expr {$right - 2.6}] [expr {$top - 0.9}]
line_via2 ENVN [expr {$top - 3.5}] [expr {$top - 1.1}]
rect metal2 [expr {$left + 2.6}] [expr {$bottom - 1.9}] [expr {$line(ENVN) + 0.2}] [expr {$bottom - 0.9}]
line_via2 ENVN [expr {$bottom - 1.8}] [expr {$bottom - 1.0}]
rect metal2 [expr {$line(ENVP) - 0.2}] [expr {$bottom - 3.7}] [expr {$right - 2.6}] [expr {$bottom - 2.7}]
line_via2 ENVP [expr {$bottom - 3.6}] [expr {$bottom - 2.8}]

# gates into the gap
set gt [expr {$top + $gate_row}]
set gb [expr {$bottom + $gate_row}]
rect metal2 [expr {$left - 1.26}] [expr {$gt - 0.02}] [expr {$line(signal) + 0.2}] [expr {$gt + 0.48}]
line_via2 signal [expr {$gt + 0.04}] [expr {$gt + 0.42}]
rect metal2 [expr {$line(replica) - 0.2}] [expr {$gt - 0.02}] [expr {$right + 1.26}] [expr {$gt + 0.48}]
line_via2 replica [expr {$gt + 0.04}] [expr {$gt + 0.42}]
rect metal2 [expr {$left - 1.26}] [expr {$gb - 0.02}] [expr {$line(replica) + 0.2}] [expr {$gb + 0.48}]
line_via2 replica [expr {$gb + 0.04}] [expr {$gb + 0.42}]
rect metal2 [expr {$right - 1.26}] [expr {$gb - 0.02}] [expr {$right + 1.26}] [expr {$gb + 0.48}]
rect metal2 [expr {$right - 1.26}] [expr {$gb - 0.02}] [expr {$right - 0.76}] [expr {$gb + 1.28}]
rect metal2 [expr {$line(signal) - 0.2}] [expr {$gb + 0.78}] [expr {$right - 0.76}] [expr {$gb + 1.28}]
line_via2 signal [expr {$gb + 0.84}] [expr {$gb + 1.22}]

# ------------------------------------------------------------------------------
# Gate bias
# ------------------------------------------------------------------------------

set bias_x 30.0
set bias_y 44.0
set bias_pitch 1.29
place $bias_pfet $bias_x $bias_y

# sources on a metal2 strap and on the n-tap ring at both ends
rect locali [expr {$bias_x - 5.815}] [expr {$bias_y - 1.0}] [expr {$bias_x - 5.075}] [expr {$bias_y + 1.0}]
rect locali [expr {$bias_x + 5.075}] [expr {$bias_y - 1.0}] [expr {$bias_x + 5.815}] [expr {$bias_y + 1.0}]
rect metal2 [expr {$bias_x - 5.4}] [expr {$bias_y - 3.6}] [expr {$bias_x + 5.4}] [expr {$bias_y - 0.9}]
for {set j 0} {$j <= 8} {incr j} {
    set x [expr {$bias_x + ($j - 4) * $bias_pitch}]
    if {$j % 2 == 0} {
        cut via1 [expr {$x - 0.13}] [expr {$bias_y - 3.5}] [expr {$x + 0.13}] [expr {$bias_y - 1.0}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$bias_y + 3.9}] [expr {$x + 0.115}] [expr {$bias_y + 4.3}]
    }
}

# gates strapped on top, drains up into the strap
rect metal1 [expr {$bias_x - 4.995}] [expr {$bias_y + 4.205}] [expr {$bias_x + 4.995}] [expr {$bias_y + 4.52}]

# ring to the detector's VDDA strip
set vdda_x [expr {$qx - $dnx - 0.03}]
rect metal1 [expr {$vdda_x - 0.145}] [expr {$bias_y + 4.7}] [expr {$vdda_x + 0.145}] [expr {$qy - $dny + 0.5}]
rect metal1 [expr {$bias_x - 0.7}] [expr {$bias_y + 4.7}] [expr {$vdda_x + 0.145}] [expr {$bias_y + 5.0}]
rect mcon [expr {$bias_x - 0.6}] [expr {$bias_y + 4.745}] [expr {$bias_x + 0.6}] [expr {$bias_y + 4.915}]

# gate and drains up to the bias strap
set strap_y0 51.6
set strap_y1 52.1
set x [expr {$bias_x + 3.2}]
cut via1 [expr {$x - 0.13}] [expr {$bias_y + 4.235}] [expr {$x + 0.13}] [expr {$bias_y + 4.495}] 0
rect metal2 [expr {$x - 0.2}] [expr {$bias_y + 4.2}] [expr {$x + 0.2}] $strap_y1
rect metal2 [expr {$x - 0.2}] $strap_y0 64.7 $strap_y1

# gate resistors: two 5 um segments each, in series, with their top pads
# where the 10 um segments had theirs
set res_y 44.0
proc segment_pad {x y0 y1} {
    rect metal1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
}
proc resistor {xs} {
    global gate_res gate_len res_y
    set y [expr {$res_y + 5.0 - $gate_len / 2.0}]
    foreach x $xs {
        place $gate_res $x $y
    }
    set top_y0 [expr {$y + $gate_len / 2.0 - 0.055}]
    set top_y1 [expr {$y + $gate_len / 2.0 + 2.05}]
    set bottom_y0 [expr {$y - $gate_len / 2.0 - 2.05}]
    set bottom_y1 [expr {$y - $gate_len / 2.0 + 0.055}]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set a [lindex $xs $i]
        set b [lindex $xs [expr {$i + 1}]]
        if {$i % 2 == 0} {
            rect metal1 $a $bottom_y0 $b [expr {$bottom_y0 + 0.5}]
        } else {
            rect metal1 $a [expr {$top_y1 - 0.5}] $b $top_y1
        }
    }
    foreach x $xs {
        segment_pad $x $bottom_y0 $bottom_y1
        segment_pad $x $top_y0 $top_y1
    }
}

set r1 {47.8 46.4}
set r2 {52.2 53.6}
resistor $r1
resistor $r2

# far ends on the bias strap
foreach x [list [lindex $r1 end] [lindex $r2 end]] {
    rect metal1 [expr {$x - 0.16}] [expr {$res_y + 6.9}] [expr {$x + 0.16}] [expr {$strap_y1 + 0.1}]
    cut via1 [expr {$x - 0.13}] [expr {$strap_y0 + 0.12}] [expr {$x + 0.13}] [expr {$strap_y1 - 0.12}] 0
}

# near ends to the gate lines
set stub_y0 [expr {$res_y + 5.2}]
set stub_y1 [expr {$res_y + 5.8}]
set x [lindex $r1 0]
cut via1 [expr {$x - 0.13}] [expr {$stub_y0 + 0.06}] [expr {$x + 0.13}] [expr {$stub_y1 - 0.06}] 0
rect metal2 [expr {$x - 0.2}] $stub_y0 [expr {$line(signal) + 0.2}] $stub_y1
line_via2 signal [expr {$stub_y0 + 0.06}] [expr {$stub_y1 - 0.06}]
set x [lindex $r2 0]
cut via1 [expr {$x - 0.13}] [expr {$stub_y0 + 0.06}] [expr {$x + 0.13}] [expr {$stub_y1 - 0.06}] 0
rect metal2 [expr {$line(replica) - 0.2}] $stub_y0 [expr {$x + 0.2}] $stub_y1
line_via2 replica [expr {$stub_y0 + 0.06}] [expr {$stub_y1 - 0.06}]

# ------------------------------------------------------------------------------
# Tail mirror
# ------------------------------------------------------------------------------

set mleft  42.9
set mright 57.1
set tail_y 28.0
set in_y   [expr {$tail_y - 3.785 - 0.8 - 2.785}]
set bias_n_y [expr {$tail_y - 3.785 - 0.8 - 1.785}]
place $mirror_tail $mleft  $tail_y
place $mirror_tail $mright $tail_y
place $mirror_in   $mleft  $in_y
place $mirror_bias $mright $bias_n_y

# sources on the outer columns, tied to their rings
proc ring_tie {cx cy side} {
    if {$side < 0} {
        rect locali [expr {$cx - 6.8}] [expr {$cy - 0.5}] [expr {$cx - 6.06}] [expr {$cy + 0.5}]
    } else {
        rect locali [expr {$cx + 6.06}] [expr {$cy - 0.5}] [expr {$cx + 6.8}] [expr {$cy + 0.5}]
    }
}
ring_tie $mleft  $tail_y -1
ring_tie $mright $tail_y 1
ring_tie $mleft  $in_y -1
ring_tie $mright $bias_n_y -1

# rings joined across the gaps
rect locali [expr {$mleft + 6.6}] [expr {$tail_y - 0.5}] [expr {$mright - 6.6}] [expr {$tail_y + 0.5}]
rect locali [expr {$mleft - 1.0}] [expr {$in_y + 2.7}] [expr {$mleft + 1.0}] [expr {$tail_y - 3.7}]
rect locali [expr {$mright - 1.0}] [expr {$bias_n_y + 1.7}] [expr {$mright + 1.0}] [expr {$tail_y - 3.7}]

# gates: each lower top pad to the upper bottom pad, and across
rect metal1 [expr {$mleft - 1.0}] [expr {$in_y + 2.16}] [expr {$mleft + 1.0}] [expr {$tail_y - 3.16}]
rect metal1 [expr {$mright - 1.0}] [expr {$bias_n_y + 1.16}] [expr {$mright + 1.0}] [expr {$tail_y - 3.16}]
rect metal1 [expr {$mleft + 5.9}] [expr {$tail_y - 3.39}] [expr {$mright - 5.9}] [expr {$tail_y - 3.16}]

# input diode
set x [expr {$mleft + 6.145}]
rect metal1 [expr {$mleft + 5.4}] [expr {$in_y + 1.7}] [expr {$x + 0.115}] [expr {$in_y + 2.39}]
set ibdet_pin [list [expr {$mleft + 4.0}] [expr {$in_y + 2.16}] [expr {$mleft + 5.4}] [expr {$in_y + 2.39}]]

# VSS on the left source columns
set x [expr {$mleft - 6.145}]
foreach y [list $tail_y $in_y] {
    cut via1 [expr {$x - 0.13}] [expr {$y - 1.3}] [expr {$x + 0.13}] [expr {$y + 1.3}] 0
}
rect metal2 [expr {$x - 0.2}] 4.0 [expr {$x + 0.2}] [expr {$tail_y + 1.4}]
stack $x 4.5 metal2 metal4

# tail drains to the output lines
set x [expr {$mleft + 6.145}]
cut via1 [expr {$x - 0.13}] [expr {$tail_y - 1.8}] [expr {$x + 0.13}] [expr {$tail_y + 1.8}] 0
rect metal2 [expr {$x - 0.2}] [expr {$tail_y - 2.0}] [expr {$line(ENVP) + 0.22}] [expr {$tail_y + 2.0}]
line_via2 ENVP [expr {$tail_y - 1.8}] [expr {$tail_y + 1.8}]
set x [expr {$mright - 6.145}]
cut via1 [expr {$x - 0.13}] [expr {$tail_y - 1.8}] [expr {$x + 0.13}] [expr {$tail_y + 1.8}] 0
rect metal2 [expr {$line(ENVN) - 0.22}] [expr {$tail_y - 2.0}] [expr {$x + 0.2}] [expr {$tail_y + 2.0}]
line_via2 ENVN [expr {$tail_y - 1.8}] [expr {$tail_y + 1.8}]

# bias drain down the right side
set x [expr {$mright + 6.145}]
cut via1 [expr {$x - 0.13}] [expr {$bias_n_y - 0.8}] [expr {$x + 0.13}] [expr {$bias_n_y + 0.8}] 0
rect metal2 [expr {$x - 0.2}] [expr {$bias_n_y - 0.9}] 64.7 [expr {$bias_n_y + 0.9}]
rect metal3 64.3 [expr {$bias_n_y - 0.9}] 64.7 $strap_y1
cut via2 64.36 [expr {$bias_n_y - 0.8}] 64.64 [expr {$bias_n_y + 0.8}] 0
cut via2 64.36 [expr {$strap_y0 + 0.05}] 64.64 [expr {$strap_y1 - 0.05}] 0

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

place $coupling_cap 20.0 70.0
place $coupling_cap 80.0 70.0
place $filter_cap   18.0 24.0 180
place $filter_cap   82.0 24.0
place $bias_cap     78.0 48.0

# signal and replica across on metal4
line_rect signal  [expr {$res_y + 5.1}] [expr {$gt + 0.54}]
line_rect replica [expr {$res_y + 5.1}] [expr {$gt + 0.54}]
rect metal4 33.4 79.5 [expr {$line(signal) + 0.2}] 80.5
line_via3 signal 80.0
rect metal4 [expr {$line(replica) - 0.2}] 79.5 66.6 80.5
line_via3 replica 80.0

# detector outputs to the filter capacitors
line_rect ENVP [expr {$tail_y - 2.0}] [expr {$top - 0.9}]
line_rect ENVN [expr {$tail_y - 2.0}] [expr {$top - 0.9}]
rect metal4 33.4 36.5 [expr {$line(ENVP) + 0.2}] 37.5
line_via3 ENVP 37.0
rect metal4 [expr {$line(ENVN) - 0.2}] 34.5 66.6 35.5
line_via3 ENVN 35.0

# VSS bus on metal4 under the filter capacitors
rect metal4 2.09 4.0 97.91 5.0
rect metal4 2.09 4.0 2.57 10.0
rect metal4 97.43 4.0 97.91 40.5
rect metal4 93.43 39.5 97.91 40.5
rect metal4 93.43 39.5 93.91 57.0

# bias capacitor, its top plate from the bias strap and its bottom plate to VSS
rect metal2 64.5 $strap_y0 68.26 $strap_y1
stack 68.0 [expr {($strap_y0 + $strap_y1) / 2.0}] metal2 metal4
rect metal4 67.74 $strap_y0 70.6 $strap_y1
rect metal4 85.43 44.0 93.91 44.5

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VDDA  metal2 [expr {$qx - $dnx - 0.3}] [expr {$top + 0.9}] [expr {$qx - $dnx + 1.0}] [expr {$top + 3.7}]
pin VSS   metal4 10.0 4.0 12.0 5.0
pin RFOUT metal4 8.0 66.0 12.0 74.0
pin ENVP  metal4 6.0 20.0 10.0 28.0
pin ENVN  metal4 90.0 20.0 94.0 28.0
pin IBDET metal1 {*}$ibdet_pin

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir $outdir
select top cell
puts "$cell: [box width] x [box height] internal units"
gds write $outdir/$cell.gds
quit -noprompt
