# ==============================================================================
# logic.tcl            controller bench and reset test in Icarus
# ==============================================================================

set root   [pwd]
set folder $::env(SIGNOFF_DIR)
set rtl    [file join $root rtl bw_ctrl.sv]

# Compiles and runs one bench, returns the number it prints under name
proc run_bench {bench name} {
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
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        puts stderr "logic: $bench printed no '$name = number'"
        exit 1
    }
    return $value
}

set failures [run_bench [file join $root tb bw_ctrl_tb.sv] failures]
set unknowns [run_bench [file join $root tb bw_ctrl_reset_tb.sv] unknowns]

puts "failures = $failures"
puts "unknowns = $unknowns"
