# ==============================================================================
# shares.tcl           pre-trim offset sigma by block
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

puts [format "%-10s %8s %8s" block sigma_mv samples]
set squares 0.0
foreach name $blocks {
    set numbers {}
    foreach path [glob -nocomplain build/shares/$name/spec/trim/tt_sample_*/command.log] {
        set channel [open $path]
        set found [regexp -line {^pretrim_mv = (\S+)$} [read $channel] -> value]
        close $channel
        if {!$found || ![string is double -strict $value]} {
            puts stderr "shares: no 'pretrim_mv = number' in $path"
            exit 1
        }
        lappend numbers $value
    }
    if {[llength $numbers] != 20} {
        puts stderr "shares: build/shares/$name holds [llength $numbers] samples, not 20"
        exit 1
    }
    set value [sigma $numbers]
    puts [format "%-10s %8.3f %8d" $name $value [llength $numbers]]
    if {$name ne "all"} {
        set squares [expr {$squares + $value**2}]
    }
}
puts [format "%-10s %8.3f" "root sum" [expr {sqrt($squares)}]]
