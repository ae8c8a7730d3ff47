# ==============================================================================
# draw.tcl             drawing procedures shared by the cell scripts
# ==============================================================================

# New top cell named by the global cell, with the checker off while drawing
proc open_cell {} {
    global cell
    drc off
    tech unlock *
    cellname create $cell
    load $cell
}

proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A contact with both metals grown around it
proc cut {type x0 y0 x1 y1 {grow 0.06}} {
    set metals {mcon {locali metal1} via1 {metal1 metal2}
                via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach layer [dict get $metals $type] {
        rect $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
                    [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# Contacts between two metals on one square
proc stack {x y from to} {
    set half 0.2
    set types {metal1 via1 metal2 via2 metal3 via3 metal4}
    foreach type [lrange $types [lsearch $types $from] [lsearch $types $to]] {
        if {[string match via* $type]} {
            cut $type [expr {$x - $half}] [expr {$y - $half}] \
                      [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc device {name params} {
    magic::gencell_makecell sky130::$name {*}$params
}

# Instance origin at x y
proc place {device x y {orient 0}} {
    global cell
    load $cell
    box values 0 0 0 0
    getcell $device $orient child 0 0 parent ${x}um ${y}um
    select clear
}
