# ==============================================================================
# rf.tcl               RF stage curves for the datasheet
# ==============================================================================

# usage: tclsh doc/plots/rf.tcl RUN OUT
#   RUN  a signoff run folder (build/signoff/bleepwake) holding the sparam and
#        match runs of the five corners
#   OUT  folder for the tables that doc/plots/plot.py draws

lappend auto_path [file join [pwd] tcl]
package require twoport
source [file join [file dirname [info script]] rerun.tcl]

lassign $argv run out
if {$run eq "" || $out eq ""} {
    puts stderr "usage: tclsh doc/plots/rf.tcl RUN OUT"
    exit 1
}
set corners {tt slow_cold slow_hot fast_cold fast_hot}
file mkdir $out

# k and |Delta| from the sparam runs
foreach corner $corners {
    set path [file join $run spec sparam $corner lna.s2p]
    if {![file exists $path]} {
        puts stderr "rf: no $path"
        exit 1
    }
    set channel [open [file join $out stability_$corner.csv] w]
    puts $channel "hz,k,delta"
    foreach point [dict get [twoport::read_touchstone $path] points] {
        lassign $point hz s11 s21 s12 s22
        puts $channel [format "%.6g,%.6g,%.6g" $hz \
            [twoport::rollett_k $s11 $s12 $s21 $s22] \
            [twoport::cabs [twoport::delta $s11 $s12 $s21 $s22]]]
    }
    close $channel
}

# S11 over a wider band: the match runs again with a longer sweep
foreach corner $corners {
    set folder [file join $run spec match $corner]
    set scratch [file join $out match_$corner]
    set deck [rerun::deck $run $folder $scratch]
    set sweep "ac lin 27 902meg 928meg"
    if {[string first $sweep $deck] < 0} {
        puts stderr "rf: the match deck of $corner has no '$sweep'"
        exit 1
    }
    set deck [string map [list $sweep "ac lin 241 700meg 1.18g\nlet s11_db = db(v(port) - 1)\nwrdata s11.txt s11_db"] $deck]
    set rows [rerun::table $scratch $deck s11.txt]
    set channel [open [file join $out s11_$corner.csv] w]
    puts $channel "hz,s11_db"
    foreach row $rows {
        lassign $row hz value
        puts $channel "$hz,$value"
    }
    close $channel
}
