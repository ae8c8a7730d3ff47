# ==============================================================================
# measure.test         tcltest cases of the wake bench's measurement
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname [file dirname $here]]
set folder [file join $root build tests wake]
file mkdir $folder

# The cases run the wake bench's own .control block on DOUT and READY
# waveforms given as PWL points. The pattern's first idle bit starts at
# 15 us, the 1 bits carry the carrier from 17 to 19 us and from 23 to 25 us,
# and READY rises at 12.2 us.
set channel [open [file join $root benches wake_body.spice]]
set body [read $channel]
close $channel
set control [string range $body [string first .control $body] [expr {[string first .endc $body] + 4}]]

proc measure {name dout {cmp ""} {wake ""}} {
    global folder control
    if {$cmp eq ""} {
        set cmp $dout
    }
    set names {errors dout_edges stretch_us cmp_stretch_us}
    if {$wake eq ""} {
        set wake {0 0}
    } else {
        set names {wake_ok wake_delay_us}
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* wake measurement case $name
.param t_pd = 1u
.param t_lead = 14u
.param t_bit = 2u
.param t_edge = 20n
.param t0 = {t_pd + t_lead}
.param t_stop = {t0 + 6*t_bit + 0.5u}
.param vdd = 1.8
.csparam t_pd = {t_pd}
.csparam t0 = {t0}
.csparam t_bit = {t_bit}
.csparam t_edge = {t_edge}
.csparam vsupply = {vdd}
.csparam t_stop = {t_stop}
VDD  vdd 0 1.8
RDD  vdd 0 1.8k
VRDY ready 0 PWL(0 0 12.2u 0 12.201u 1.8)
VDO  dout 0 PWL($dout)
VWK  wake 0 PWL($wake)
.subckt envelope envp envn
VP envp 0 0.9
VN envn 0 0.9
.ends
.subckt front envp envn
XENV envp envn envelope
.ends
.subckt macro
XAFE envp envn front
VCMP cmp 0 PWL($cmp)
.ends
XDUT macro
$control
.end"
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        return -code error "ngspice failed on $name: $output"
    }
    set figures [dict create]
    foreach {match key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {$key in $names} {
            dict set figures $key [format %.3g $value]
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# Delays of 0.59 us rising, 0.79 and 0.89 us falling, so the stretches are
# 0.2 and 0.3 us and the later bit holds the worst.
set clean {0 0 17.6u 0 17.601u 1.8 19.8u 1.8 19.801u 0 23.6u 0 23.601u 1.8 25.9u 1.8 25.901u 0}

test clean-1.0 {the pattern decodes with the worse stretch from the second 1} -body {
    measure clean $clean
} -result {errors 0 dout_edges 2 stretch_us 0.3 cmp_stretch_us 0.3}

test order-1.0 {the worse stretch from the first 1} -body {
    measure first_worse {0 0 17.6u 0 17.601u 1.8 19.95u 1.8 19.951u 0 23.6u 0 23.601u 1.8 25.2u 1.8 25.201u 0}
} -result {errors 0 dout_edges 2 stretch_us 0.35 cmp_stretch_us 0.35}

test sign-1.0 {a fall delay shorter than the rise delay gives a negative stretch} -body {
    measure negative {0 0 17.6u 0 17.601u 1.8 19.3u 1.8 19.301u 0 23.6u 0 23.601u 1.8 25.4u 1.8 25.401u 0}
} -result {errors 0 dout_edges 2 stretch_us -0.2 cmp_stretch_us -0.2}

# The comparator moves 0.4 us ahead of DOUT and its second fall comes early.
test cmp-1.0 {the comparator's stretch is taken apart from DOUT's} -body {
    measure comparator $clean {0 0 17.2u 0 17.201u 1.8 19.4u 1.8 19.401u 0 23.2u 0 23.201u 1.8 25.1u 1.8 25.101u 0}
} -result {errors 0 dout_edges 2 stretch_us 0.3 cmp_stretch_us 0.2}

# ------------------------------------------------------------------------------
# Errors between the bit centres
# ------------------------------------------------------------------------------

test quiet-1.0 {a pulse between READY and the pattern is an error} -body {
    measure early {0 0 12.5u 0 12.501u 1.8 13u 1.8 13.001u 0 17.6u 0 17.601u 1.8 19.8u 1.8 19.801u 0 23.6u 0 23.601u 1.8 25.9u 1.8 25.901u 0}
} -result {errors 1 dout_edges 2 stretch_us 0.3 cmp_stretch_us 0.3}

test edges-1.0 {a pulse inside the 00 between the centres is an error} -body {
    measure extra {0 0 17.6u 0 17.601u 1.8 19.8u 1.8 19.801u 0 21.1u 0 21.101u 1.8 21.3u 1.8 21.301u 0 23.6u 0 23.601u 1.8 25.9u 1.8 25.901u 0}
} -result {errors 1 dout_edges 3 stretch_us 0.3 cmp_stretch_us 0.3}

# ------------------------------------------------------------------------------
# Missing edges
# ------------------------------------------------------------------------------

test missing-1.0 {DOUT stuck high after the last 1 leaves no stretch} -body {
    measure stuck {0 0 17.6u 0 17.601u 1.8 19.8u 1.8 19.801u 0 23.6u 0 23.601u 1.8 27.5u 1.8}
} -result {errors 2 dout_edges 2}

test missing-2.0 {DOUT never rising leaves no stretch} -body {
    measure silent {0 0 27.5u 0}
} -result {errors 3 dout_edges 0}

# ------------------------------------------------------------------------------
# WAKE
# ------------------------------------------------------------------------------

# The carrier's second rising edge is at 23 us, and WAKE must be high from
# 25 us to the end of the run at 27.5 us.
test wake-1.0 {WAKE rising after the second rising edge is a wake-up} -body {
    measure wake_good $clean $clean {0 0 23.7995u 0 23.8005u 1.8}
} -result {wake_ok 1 wake_delay_us 0.8}

test wake-1.1 {WAKE rising before the second rising edge is no wake-up} -body {
    measure wake_early $clean $clean {0 0 22.4995u 0 22.5005u 1.8}
} -result {wake_ok 0}

test wake-1.2 {WAKE rising later than a bit after the edge is no wake-up} -body {
    measure wake_late $clean $clean {0 0 25.3995u 0 25.4005u 1.8}
} -result {wake_ok 0 wake_delay_us 2.4}

test wake-1.3 {WAKE falling again before the end is no wake-up} -body {
    measure wake_drop $clean $clean {0 0 23.7995u 0 23.8005u 1.8 26.5u 1.8 26.501u 0}
} -result {wake_ok 0 wake_delay_us 0.8}

test wake-1.4 {WAKE never rising is no wake-up} -body {
    measure wake_none $clean $clean {0 0 27.5u 0}
} -result {wake_ok 0}

cleanupTests
