# ==============================================================================
# unit.tcl             runs the tcltest files against the list of misses
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# listed misses
set listed [dict create]
set channel [open [file join $root tests misses]]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    regexp {^(\S+)\s+(\S+)\s+(.*)$} $line -> file name reason
    dict set listed "$file $name" $reason
}
close $channel

set status 0
set tests [concat [glob -directory [file join $root tcl] */*.test] \
               [glob -directory [file join $root tests] */*.test]]
foreach test [lsort $tests] {
    set file [file tail $test]
    if {[catch {exec tclsh $test 2>@1} output]} {
        # tcltest exits 0 on failures, so a non-zero exit is a crash
        if {![regexp {Total\s+\d+} $output]} {
            puts "FAIL $file: did not finish\n$output"
            set status 1
            continue
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts "FAIL $file: no summary line"
        set status 1
        continue
    }
    set failed_names [regexp -all -inline {==== (\S+) FAILED} $output]
    set failed_names [lsort -unique [lmap {match name} $failed_names {set name}]]

    foreach name $failed_names {
        if {[dict exists $listed "$file $name"]} {
            puts "miss $file $name: [dict get $listed "$file $name"]"
        } else {
            puts "FAIL $file $name"
            set status 1
        }
    }
    dict for {key reason} $listed {
        lassign $key listed_file listed_name
        if {$listed_file eq $file && $listed_name ni $failed_names} {
            puts "FAIL $file $listed_name: listed as a miss but passed, remove it from tests/misses"
            set status 1
        }
    }
    if {$skipped != 0} {
        puts "FAIL $file: $skipped test(s) skipped"
        set status 1
    }
    puts "$file: $total cases, $passed passed, $failed failed"
}
exit $status
