# ==============================================================================
# fingers.test         tcltest cases of the finger join
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname [file dirname $here]]
set folder [file join $root build tests layout]
file mkdir $folder

# Runs the join on the given lines, returns its exit status and output
proc join_fingers {name lines} {
    global folder root
    set netlist [file join $folder $name.spice]
    set joined  [file join $folder $name.joined.spice]
    set channel [open $netlist w]
    puts $channel [join $lines \n]
    close $channel
    file delete $joined
    set status [catch {exec tclsh [file join $root layout fingers.tcl] $netlist $joined 2>@1} message]
    if {$status} {
        return [list 1 $message]
    }
    set channel [open $joined]
    set text [read $channel]
    close $channel
    return [list 0 [lsearch -all -inline -regexp [split $text \n] {^[xXcC]}]]
}

set nfet sky130_fd_pr__nfet_01v8_lvt

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test fingers-1.0 {three fingers in both orientations become one device} -body {
    join_fingers three [list \
        ".subckt cell d g s" \
        "X0 d g s s $nfet ad=1 pd=4 as=2 ps=8 w=5 l=0.35" \
        "X1 s g d s $nfet ad=3 pd=12 as=1 ps=4 w=5 l=0.35" \
        "X2 d g s s $nfet ad=1 pd=4 as=2 ps=8 w=5 l=0.35" \
        "C0 d s 1e-15" \
        ".ends"]
} -result [list 0 [list \
    "X0 d g s s $nfet ad=3 pd=12 as=7 ps=28 w=15 l=0.35 nf=3" \
    "C0 d s 1e-15"]]

test fingers-1.1 {another length or gate stays a device of its own} -body {
    join_fingers apart [list \
        ".subckt cell d g h s" \
        "X0 d g s s $nfet ad=1 pd=4 as=1 ps=4 w=5 l=0.35" \
        "X1 d g s s $nfet ad=1 pd=4 as=1 ps=4 w=5 l=0.5" \
        "X2 d h s s $nfet ad=1 pd=4 as=1 ps=4 w=5 l=0.35" \
        ".ends"]
} -result [list 0 [list \
    "X0 d g s s $nfet ad=1 pd=4 as=1 ps=4 w=5 l=0.35 nf=1" \
    "X1 d g s s $nfet ad=1 pd=4 as=1 ps=4 w=5 l=0.5 nf=1" \
    "X2 d h s s $nfet ad=1 pd=4 as=1 ps=4 w=5 l=0.35 nf=1"]]

test fingers-2.0 {a device line without its width fails} -body {
    lindex [join_fingers nowidth [list \
        ".subckt cell d g s" \
        "X0 d g s s $nfet ad=1 pd=4 as=1 ps=4 l=0.35" \
        ".ends"]] 0
} -result 1

test fingers-2.1 {a garbled parameter fails} -body {
    lindex [join_fingers garbled [list \
        ".subckt cell d g s" \
        "X0 d g s s $nfet ad=1 pd=4 as=one ps=4 w=5 l=0.35" \
        ".ends"]] 0
} -result 1

test fingers-2.2 {a file with no subcircuit fails} -body {
    lindex [join_fingers empty [list "* nothing here"]] 0
} -result 1

cleanupTests
