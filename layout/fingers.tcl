# ==============================================================================
# fingers.tcl          joins the fingers of extracted transistors
# ==============================================================================

# Magic writes each finger of a transistor as a device of its own, and the
# 140 fingers of the RF input device then cost a carrier transient more
# than the rest of the receiver. Fingers that share model, length, finger
# width, gate, bulk and both diffusion nets are written back as one device
# with nf fingers and the sums of their junction areas and perimeters.

proc fail {message} {
    puts stderr "fingers: $message"
    exit 1
}

proc value {parameters name line} {
    if {![dict exists $parameters $name]} {
        fail "no $name= in: $line"
    }
    set number [dict get $parameters $name]
    if {![string is double -strict $number]} {
        fail "$name=$number is not a number in: $line"
    }
    return $number
}

if {[llength $argv] != 2} {
    fail "usage: tclsh layout/fingers.tcl IN.spice OUT.spice"
}
lassign $argv netlist target
if {[catch {open $netlist} channel]} {
    fail "cannot read $netlist"
}
set text [string map {"\n+" " "} [read $channel]]
close $channel

# ------------------------------------------------------------------------------
# Fingers by transistor
# ------------------------------------------------------------------------------

set devices {}
set lines {}
set subcircuits 0
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s} $line]} {
        incr subcircuits
    }
    if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$} \
              $line -> drain gate source bulk model rest]} {
        lappend lines [list line $line]
        continue
    }
    set parameters {}
    foreach pair $rest {
        if {![regexp {^([a-z]+)=(\S+)$} $pair -> name number]} {
            fail "cannot read '$pair' in: $line"
        }
        dict set parameters $name $number
    }
    set fingers [expr {[dict exists $parameters nf] ? [value $parameters nf $line] : 1}]
    set width   [value $parameters w $line]
    set length  [value $parameters l $line]
    set finger  [format %.6g [expr {$width / $fingers}]]
    set ends    [lsort [list $drain $source]]
    set key     [list $model $gate $bulk $ends $length $finger]

    # areas on the first finger's drain and source
    set areas [list [value $parameters ad $line] [value $parameters pd $line] \
                    [value $parameters as $line] [value $parameters ps $line]]
    if {[dict exists $devices $key]} {
        if {$drain ne [dict get $devices $key drain]} {
            set areas [concat [lrange $areas 2 3] [lrange $areas 0 1]]
        }
        set sum [dict get $devices $key areas]
        set total {}
        foreach a $sum b $areas {
            lappend total [expr {$a + $b}]
        }
        dict set devices $key areas $total
        dict set devices $key fingers [expr {[dict get $devices $key fingers] + $fingers}]
        continue
    }
    dict set devices $key [dict create name [lindex $line 0] drain $drain source $source \
        areas $areas fingers $fingers]
    lappend lines [list device $key]
}
if {$subcircuits == 0} {
    fail "$netlist holds no .subckt"
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

set channel [open $target w]
puts $channel "* [file tail $netlist] with the fingers of each transistor joined by layout/fingers.tcl"
foreach entry $lines {
    lassign $entry kind item
    if {$kind eq "line"} {
        puts $channel $item
        continue
    }
    lassign $item model gate bulk ends length finger
    set device [dict get $devices $item]
    set fingers [dict get $device fingers]
    lassign [dict get $device areas] ad pd as ps
    puts $channel [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
        [dict get $device name] [dict get $device drain] $gate [dict get $device source] $bulk \
        $model $ad $pd $as $ps [expr {$finger * $fingers}] $length [expr {int($fingers)}]]
}
close $channel
