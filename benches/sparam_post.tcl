# ==============================================================================
# sparam_post.tcl      stability figures of the RF stage S-parameters
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require twoport

set folder $::env(SIGNOFF_DIR)

# drawn series resistor, as the deck printed it
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel
if {![regexp -line {^\s*rseries_ohm\s*=\s*(\S+)} $log -> rseries]
        || ![string is double -strict $rseries]} {
    puts stderr "sparam_post: no 'rseries_ohm = number' line in run.log"
    exit 1
}

set data [twoport::read_touchstone [file join $folder lna.s2p]]
set points [dict get $data points]
set first [lindex $points 0 0]
set last  [lindex $points end 0]
if {$first > 10.0e6*1.001 || $last < 6.0e9*0.999} {
    puts stderr "sparam_post: the sweep runs from $first to $last Hz, not 10 MHz to 6 GHz"
    exit 1
}

set result [twoport::sweep $data 915e6 $rseries]
dict with result {
    puts [format "k_min = %.6g"      $k_min]
    puts [format "k_min_mhz = %.6g"  [expr {$k_min_hz/1e6}]]
    puts [format "delta_max = %.6g"  $delta_max]
    puts [format "msg_db = %.6g"     $msg_db]
    puts [format "rmin_ohm = %.6g"   $rmin_ohm]
    puts [format "rmin_share = %.6g" [expr {$rmin_ohm/$rseries}]]
}
