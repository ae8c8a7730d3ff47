# ==============================================================================
# shares.tcl           pre-trim offset and trim step by block
# ==============================================================================

# With -table first, the table is printed from runs already made.
set table_only [expr {[lindex $argv 0] eq "-table"}]
set argv       [lrange $argv $table_only end]
set blocks     [expr {[llength $argv] ? $argv : {bw_envdet bw_bbamp bw_comp bw_bias all}}]
set cores      [expr {[info exists ::env(CORES)] ? $::env(CORES) : 2}]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The trim bench keeps the mismatch of the blocks named in BW_MISMATCH only,
# with the 20 fixed seeds of the pretrim_sigma row at tt.
foreach name [expr {$table_only ? {} : $blocks}] {
    set folder build/shares/$name
    puts "trim at tt, 20 seeds, mismatch in $name"
    set ::env(BW_MISMATCH) $name
    # A missed row also ends signoff sim non-zero, so the table below, not
    # the exit status, decides whether every sample gave its figure.
    if {[catch {exec signoff sim signoff/bleepwake.toml trim --corner tt --samples 20 \
                     -j $cores --out $folder >@stdout 2>@stderr}]} {
        puts "shares: signoff sim ended non-zero for $name, see $folder"
    }
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc sigma {numbers} {
    set n [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers]/double($n)}]
    set sum 0.0
    foreach x $numbers {
        set sum [expr {$sum + ($x - $mean)**2}]
    }
    return [expr {sqrt($sum/($n - 1))}]
}

proc mean {numbers} {
    return [expr {[tcl::mathop::+ {*}$numbers]/double([llength $numbers])}]
}

# Each sample's log must hold every figure, or the table is not printed
puts [format "%-10s %9s %8s %8s %8s %8s %9s" block pretrim_mv step_mv step_min step_max step_sd carry_sd]
set squares 0.0
foreach name $blocks {
    set figures {pretrim_mv step_mv carry_dnl}
    foreach figure $figures {
        set values($figure) {}
    }
    foreach path [glob -nocomplain build/shares/$name/spec/trim/tt_sample_*/command.log] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach figure $figures {
            if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                puts stderr "shares: no '$figure = number' in $path"
                exit 1
            }
            lappend values($figure) $value
        }
    }
    if {[llength $values(pretrim_mv)] != 20} {
        puts stderr "shares: build/shares/$name holds [llength $values(pretrim_mv)] samples, not 20"
        exit 1
    }
    set value [sigma $values(pretrim_mv)]
    puts [format "%-10s %9.3f %8.4f %8.4f %8.4f %8.4f %9.4f" $name $value \
        [mean $values(step_mv)] [tcl::mathfunc::min {*}$values(step_mv)] \
        [tcl::mathfunc::max {*}$values(step_mv)] [sigma $values(step_mv)] [sigma $values(carry_dnl)]]
    if {$name ne "all"} {
        set squares [expr {$squares + $value**2}]
    }
}
puts [format "%-10s %9.3f" "root sum" [expr {sqrt($squares)}]]
