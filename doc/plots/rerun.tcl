# ==============================================================================
# rerun.tcl            composed decks of a signoff run, run again
# ==============================================================================

namespace eval rerun {}

# Copies a run's cells and signoff's .spiceinit into a fresh scratch folder
# and returns the run's deck
proc rerun::deck {run folder scratch} {
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $folder cells.spice] [file join $run spice .spiceinit] $scratch
    set channel [open [file join $folder run.sp]]
    set deck [read $channel]
    close $channel
    return $deck
}

# Runs the edited deck in its scratch folder and returns the rows of the
# table that its wrdata line writes
proc rerun::table {scratch deck table} {
    set channel [open [file join $scratch run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    exec sh -c "cd $scratch && ngspice -b run.sp > run.log 2>&1"
    set path [file join $scratch $table]
    if {![file exists $path]} {
        error "no $path, see [file join $scratch run.log]"
    }
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    return $rows
}
