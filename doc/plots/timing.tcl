# ==============================================================================
# timing.tcl           wake-up waveforms for the datasheet timing diagram
# ==============================================================================

# usage: tclsh doc/plots/timing.tcl RUN OUT
#   RUN  a signoff run folder (build/signoff/bleepwake) holding the wake run
#        at tt
#   OUT  folder for the table that doc/plots/plot.py draws
# The composed wake deck runs again with the controller's nodes saved, which
# takes as long as the wake bench itself.

source [file join [file dirname [info script]] rerun.tcl]

lassign $argv run out
if {$run eq "" || $out eq ""} {
    puts stderr "usage: tclsh doc/plots/timing.tcl RUN OUT"
    exit 1
}
set folder [file join $run spec wake tt_pin_dbm_-45]
set scratch [file join $out wake_tt]

set nodes {
    v(pd) v(xdut.biasok) v(xdut.search) v(xdut.trim4) v(xdut.trim3)
    v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.thren) v(ready)
    v(dout) v(wake) v(xdut.cmp)
}
set deck [rerun::deck $run $folder $scratch]
if {![regexp -line {^save .*$} $deck save] || ![regexp -line {^tran .*$} $deck tran]} {
    puts stderr "timing: the wake deck has no save or tran line"
    exit 1
}
set deck [string map [list $save "save [join $nodes]" \
    $tran "$tran\nwrdata timing.txt [join $nodes]\nquit"] $deck]

# wrdata writes a time column before each vector
set rows [rerun::table $scratch $deck timing.txt]
set names {time pd biasok search trim4 trim3 trim2 trim1 trim0 thren ready dout wake cmp}
set channel [open [file join $out timing_tt.csv] w]
puts $channel [join $names ,]
foreach row $rows {
    set values [list [lindex $row 0]]
    foreach {t v} $row {
        lappend values $v
    }
    if {[llength $values] != [llength $names]} {
        puts stderr "timing: a row of timing.txt holds [llength $row] numbers"
        exit 1
    }
    puts $channel [join $values ,]
}
close $channel
