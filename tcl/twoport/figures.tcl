# ==============================================================================
# figures.tcl          per-frequency k, |Delta| and MSG of a file
# ==============================================================================

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require twoport

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh figures.tcl FILE.s2p"
    exit 2
}

if {[catch {twoport::read_touchstone [lindex $argv 0]} data]} {
    puts stderr $data
    exit 1
}

foreach point [dict get $data points] {
    lassign $point f s11 s21 s12 s22
    puts [format "%.10e %.15e %.15e %.15e" $f \
        [twoport::rollett_k $s11 $s12 $s21 $s22] \
        [twoport::cabs [twoport::delta $s11 $s12 $s21 $s22]] \
        [twoport::msg_db $s12 $s21]]
}
