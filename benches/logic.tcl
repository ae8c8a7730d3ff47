# ==============================================================================
# logic.tcl            controller bench and reset test in Icarus
# ==============================================================================

set root   [pwd]
set folder $::env(SIGNOFF_DIR)
set rtl    [file join $root rtl bw_ctrl.sv]

# Compiles and runs one bench, returns the numbers it prints under names
proc run_bench {bench names} {
    global root folder rtl
    set image [file join $folder [file rootname [file tail $bench]].vvp]
    if {[catch {exec iverilog -g2012 -o $image $rtl $bench 2>@1} message]} {
        puts stderr "logic: $bench does not compile\n$message"
        exit 1
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts stderr "logic: $bench did not finish\n$output"
        exit 1
    }
    puts $output
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
            puts stderr "logic: $bench printed no '$name = number'"
            exit 1
        }
        lappend values $value
    }
    return $values
}

set failures [run_bench [file join $root tb bw_ctrl_tb.sv] failures]
lassign [run_bench [file join $root tb bw_ctrl_reset_tb.sv] {unknowns failures}] unknowns reset_failures
incr failures $reset_failures

puts "failures = $failures"
puts "unknowns = $unknowns"
