# ==============================================================================
# levels.tcl           envelope and baseband against input power
# ==============================================================================

# usage: tclsh doc/plots/levels.tcl RUN OUT
#   RUN  a signoff run folder (build/signoff/bleepwake) holding the model
#        runs at -55, -45 and -35 dBm
#   OUT  folder for the table that doc/plots/plot.py draws

lassign $argv run out
if {$run eq "" || $out eq ""} {
    puts stderr "usage: tclsh doc/plots/levels.tcl RUN OUT"
    exit 1
}
file mkdir $out
set names {env_transistor_mv bb_transistor_mv env_model_mv bb_model_mv}

set channel [open [file join $out levels.csv] w]
puts $channel "corner,pin_dbm,[join $names ,]"
foreach corner {tt slow_cold slow_hot fast_cold fast_hot} {
    foreach pin {-55 -45 -35} {
        set path [file join $run spec model ${corner}_pin_dbm_$pin command.log]
        if {[catch {open $path} log]} {
            puts stderr "levels: cannot read $path"
            exit 1
        }
        set text [read $log]
        close $log
        set values {}
        foreach name $names {
            if {![regexp -line "^$name = (\\S+)\$" $text -> value]
                    || ![string is double -strict $value]} {
                puts stderr "levels: $path has no '$name = number'"
                exit 1
            }
            lappend values $value
        }
        puts $channel "$corner,$pin,[join $values ,]"
    }
}
close $channel
