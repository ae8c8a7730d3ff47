# ==============================================================================
# envelope.tcl         fits and decoding of the chain's envelope model
# ==============================================================================

package require Tcl 8.6
package provide envelope 1.0

namespace eval envelope {
    namespace export ln_i0 law fit_law fit_knee compress interpolate majority wake_pair \
        figures gain_db decode sensitivity rising_edges trim_code residual bins band_rms \
        fourier noise_records rms noise_contributors margin available_peak
}

# ------------------------------------------------------------------------------
# Detector law
# ------------------------------------------------------------------------------

# ln I0(x) from the polynomials of Abramowitz and Stegun 9.8.1 and 9.8.2,
# the same ones the Verilog-A model uses
proc envelope::ln_i0 {x} {
    set x [expr {abs(double($x))}]
    if {$x <= 3.75} {
        set t [expr {($x/3.75)**2}]
        return [expr {log(1.0 + $t*(3.5156229 + $t*(3.0899424 + $t*(1.2067492
            + $t*(0.2659732 + $t*(0.0360768 + $t*0.0045813))))))}]
    }
    set t [expr {3.75/$x}]
    set p [expr {0.39894228 + $t*(0.01328592 + $t*(0.00225319 + $t*(-0.00157565
        + $t*(0.00916281 + $t*(-0.02057706 + $t*(0.02635537
        + $t*(-0.01647633 + $t*0.00392377)))))))}]
    expr {$x - 0.5*log($x) + log($p)}
}

# Follower's mean output shift for a carrier of peak amplitude a
proc envelope::law {n_ut a} {
    expr {$n_ut*[ln_i0 [expr {$a/$n_ut}]]}
}

# n U_T and the loaded share from two carrier amplitudes and their
# envelopes. The ratio of the envelopes lies between a2/a1 (large
# signal) and (a2/a1)^2 (square law), and it rises with n U_T.
proc envelope::fit_law {a1 e1 a2 e2} {
    foreach value [list $a1 $e1 $a2 $e2] {
        if {![string is double -strict $value] || $value <= 0} {
            error "envelope: fit_law needs positive amplitudes and envelopes, got $a1 $e1 $a2 $e2"
        }
    }
    if {$a2 < $a1} {
        lassign [list $a1 $e1 $a2 $e2] a2 e2 a1 e1
    }
    set ratio [expr {double($e2)/$e1}]
    set low 1e-4
    set high 10.0
    set r_low  [expr {[law $low $a2]/[law $low $a1]}]
    set r_high [expr {[law $high $a2]/[law $high $a1]}]
    if {$a2 <= $a1*1.01 || $ratio <= $r_low || $ratio >= $r_high} {
        error [format "envelope: envelope ratio %.4g lies outside %.4g to %.4g for amplitudes %.4g and %.4g" \
            $ratio $r_low $r_high $a1 $a2]
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        if {[law $middle $a2]/[law $middle $a1] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set n_ut [expr {sqrt($low*$high)}]
    list $n_ut [expr {$e1/[law $n_ut $a1]}]
}

# ------------------------------------------------------------------------------
# Baseband compression
# ------------------------------------------------------------------------------

proc envelope::compress {gain swing knee x} {
    set linear [expr {$gain*$x}]
    expr {$linear/(1.0 + (abs($linear)/$swing)**$knee)**(1.0/$knee)}
}

# Output swing and knee sharpness through two points of the transfer
# curve, the top (xt, yt) and the knee (xk, yk). For a given knee the top
# point fixes the swing in closed form.
proc envelope::fit_knee {gain xt yt xk yk} {
    foreach value [list $gain $xt $yt $xk $yk] {
        if {![string is double -strict $value] || $value <= 0} {
            error "envelope: fit_knee needs positive values, got $gain $xt $yt $xk $yk"
        }
    }
    if {$gain*$xt <= $yt*1.001 || $gain*$xk <= $yk || $xk >= $xt} {
        error "envelope: the curve shows no compression between $xk and $xt"
    }
    set swing_of {{gain xt yt p} {
        expr {$gain*$xt/(($gain*$xt/$yt)**$p - 1.0)**(1.0/$p)}
    }}
    set residual {{gain xt yt xk yk p swing_of} {
        set swing [apply $swing_of $gain $xt $yt $p]
        expr {[envelope::compress $gain $swing $p $xk] - $yk}
    }}
    set low 0.3
    set high 30.0
    set f_low  [apply $residual $gain $xt $yt $xk $yk $low $swing_of]
    set f_high [apply $residual $gain $xt $yt $xk $yk $high $swing_of]
    if {$f_low*$f_high > 0} {
        error "envelope: no knee between $low and $high fits the points"
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        set f [apply $residual $gain $xt $yt $xk $yk $middle $swing_of]
        if {($f < 0) == ($f_low < 0)} {
            set low $middle
            set f_low $f
        } else {
            set high $middle
        }
    }
    set knee [expr {sqrt($low*$high)}]
    list [apply $swing_of $gain $xt $yt $knee] $knee
}

# Linear interpolation of y at x on a curve whose x rises
proc envelope::interpolate {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "envelope: interpolate needs two or more points"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "envelope: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
        }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# "name = number" lines of an ngspice log, every name required
proc envelope::figures {log names} {
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]
                || ![string is double -strict $value]} {
            error "envelope: no '$name = number' line"
        }
        dict set found $name $value
    }
    return $found
}

# Gain in dB from the steps of input and output. A step of the wrong
# sign is an error, not a gain.
proc envelope::gain_db {input output} {
    if {![string is double -strict $input] || ![string is double -strict $output]} {
        error "envelope: gain_db needs numbers, got '$input' and '$output'"
    }
    if {$input <= 0 || $output <= 0} {
        error "envelope: steps of $input and $output have no gain in dB"
    }
    expr {20.0*log10(double($output)/$input)}
}

# Peak of the available port voltage of a 50 ohm source at p dBm
proc envelope::available_peak {dbm} {
    expr {sqrt(2.0*50.0*1e-3*10.0**($dbm/10.0))}
}


# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------

# The decoder's level: a majority of each sample and the two before it,
# with low samples before the first
proc envelope::majority {samples} {
    set levels {}
    set old 0
    set older 0
    foreach sample $samples {
        if {$sample ni {0 1}} {
            error "envelope: decision '$sample' is not 0 or 1"
        }
        lappend levels [expr {$sample + $old + $older >= 2}]
        set older $old
        set old $sample
    }
    return $levels
}

# The 1001 rule on decisions sampled once a clock, as the decoder applies
# it to the stream: the first pair of successive rising edges of its level
# 20 to 27 samples apart, whose first high run is under 14 samples, raises
# WAKE. Returns the sample indices of that pair, or nothing.
proc envelope::wake_pair {samples} {
    set rising {}
    set runs {}
    set previous 0
    set index 0
    foreach level [majority $samples] {
        if {$level && !$previous} {
            lappend rising $index
            lappend runs 0
        }
        if {$level} {
            lset runs end [expr {[lindex $runs end] + 1}]
        }
        set previous $level
        incr index
    }
    foreach a [lrange $rising 0 end-1] b [lrange $rising 1 end] run [lrange $runs 0 end-1] {
        set spacing [expr {$b - $a}]
        if {$spacing >= 20 && $spacing <= 27 && $run < 14} {
            return [list $a $b]
        }
    }
    return {}
}

# A record decodes when the pair that raises WAKE is the pattern's, its
# first edge within the samples of the first 1 bit and its second within
# those of the last (each window one sample later than the bit, for the
# majority).
proc envelope::decode {samples first last} {
    set pair [wake_pair $samples]
    if {[llength $pair] == 0} {
        return 0
    }
    lassign $pair a b
    lassign $first first_low first_high
    lassign $last last_low last_high
    expr {$a >= $first_low && $a <= $first_high && $b >= $last_low && $b <= $last_high}
}

# Lowest level of a falling sweep down to which every record decoded.
# The pairs are level and decoded count, in any order.
proc envelope::sensitivity {results records} {
    if {[llength $results] == 0} {
        error "envelope: no levels"
    }
    set falling [lsort -real -decreasing -index 0 $results]
    if {[lindex $falling 0 1] != $records} {
        error "envelope: the highest level, [lindex $falling 0 0] dBm, does not decode every record"
    }
    set lowest [lindex $falling 0 0]
    foreach pair $falling {
        lassign $pair level decoded
        if {$decoded != $records} {
            break
        }
        set lowest $level
    }
    return $lowest
}

# Upward crossings of a level by a waveform. A waveform that starts above
# the level counts one at its first value.
proc envelope::rising_edges {values level} {
    if {[llength $values] == 0} {
        error "envelope: no values"
    }
    set count 0
    set above 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "envelope: '$value' is not a number"
        }
        set now [expr {$value > $level}]
        if {$now && !$above} {
            incr count
        }
        set above $now
    }
    return $count
}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

# Code of the trim bits, TRIM4 first, from their voltages. A voltage
# between a tenth and nine tenths of the supply is no logic level.
proc envelope::trim_code {voltages vdd} {
    if {[llength $voltages] != 5} {
        error "envelope: trim_code needs 5 bits, got [llength $voltages]"
    }
    set code 0
    foreach voltage $voltages {
        if {![string is double -strict $voltage] || ($voltage > 0.1*$vdd && $voltage < 0.9*$vdd)} {
            error "envelope: trim bit at '$voltage' V is no logic level"
        }
        set code [expr {2*$code + ($voltage > 0.5*$vdd)}]
    }
    return $code
}

# Trip point left at a code by a die whose trip at code 16 lies at
# offset. The trip rises with the code, so a positive offset is nulled
# by a code under 16.
proc envelope::residual {offset step code} {
    foreach value [list $offset $step $code] {
        if {![string is double -strict $value]} {
            error "envelope: residual needs numbers, got '$offset' '$step' '$code'"
        }
    }
    if {$step <= 0} {
        error "envelope: a trim step of $step does not raise the trip point"
    }
    expr {$offset + $step*($code - 16)}
}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# Peak amplitudes of the bins k/span from f_low to f_high, each holding
# the power that the one-sided density (V/rtHz, log-log interpolated and
# held flat beyond its ends) gives its width. Returns k and amplitude
# pairs.
proc envelope::bins {frequencies densities span f_low f_high} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "envelope: the noise spectrum needs two or more points"
    }
    foreach f $frequencies d $densities {
        if {![string is double -strict $f] || ![string is double -strict $d] || $f <= 0 || $d < 0} {
            error "envelope: noise spectrum point '$f $d' is not a positive frequency and density"
        }
    }
    set log_f [lmap f $frequencies {expr {log($f)}}]
    set log_d [lmap d $densities {expr {log(max($d, 1e-30))}}]
    set width [expr {1.0/$span}]
    set first [expr {max(1, int(ceil($f_low*$span - 1e-9)))}]
    set last [expr {int(floor($f_high*$span + 1e-9))}]
    if {$last < $first} {
        error "envelope: no frequency bin between $f_low and $f_high Hz"
    }
    set found {}
    for {set k $first} {$k <= $last} {incr k} {
        set lf [expr {log($k*$width)}]
        if {$lf <= [lindex $log_f 0]} {
            set ld [lindex $log_d 0]
        } elseif {$lf >= [lindex $log_f end]} {
            set ld [lindex $log_d end]
        } else {
            set ld [interpolate $log_f $log_d $lf]
        }
        lappend found $k [expr {sqrt(2.0*exp(2.0*$ld)*$width)}]
    }
    return $found
}

# Rms of a record of length span drawn from the density, which is the
# rms of every record that noise_records draws
proc envelope::band_rms {frequencies densities span f_low f_high} {
    set power 0.0
    foreach {k amplitude} [bins $frequencies $densities $span $f_low $f_high] {
        set power [expr {$power + 0.5*$amplitude*$amplitude}]
    }
    expr {sqrt($power)}
}

# Unscaled discrete Fourier transform with the positive exponent, radix 2,
# so a spectrum of phasors gives their sum at each sample
proc envelope::fourier {re im} {
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1)) || [llength $im] != $n} {
        error "envelope: the transform needs a power of two points, got $n and [llength $im]"
    }
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $t
            set t [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $t
        }
        set m [expr {$n >> 1}]
        while {$m >= 1 && ($j & $m)} {
            set j [expr {$j ^ $m}]
            set m [expr {$m >> 1}]
        }
        set j [expr {$j | $m}]
    }
    set two_pi [expr {2.0*acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {2*$size}]} {
        set half [expr {$size/2}]
        set cosines {}
        set sines {}
        for {set k 0} {$k < $half} {incr k} {
            lappend cosines [expr {cos($two_pi*$k/$size)}]
            lappend sines [expr {sin($two_pi*$k/$size)}]
        }
        for {set start 0} {$start < $n} {incr start $size} {
            set p $start
            set q [expr {$start + $half}]
            foreach c $cosines s $sines {
                set xr [lindex $re $q]
                set xi [lindex $im $q]
                set tr [expr {$c*$xr - $s*$xi}]
                set ti [expr {$c*$xi + $s*$xr}]
                set ur [lindex $re $p]
                set ui [lindex $im $p]
                lset re $p [expr {$ur + $tr}]
                lset im $p [expr {$ui + $ti}]
                lset re $q [expr {$ur - $tr}]
                lset im $q [expr {$ui - $ti}]
                incr p
                incr q
            }
        }
    }
    list $re $im
}

# Seeded noise records of count samples dt apart (count a power of two),
# each a sum of cosines on the bins k/(count dt) from f_low to f_high at
# phases drawn from the seed. The record repeats after count samples.
# Two records share one transform as its real and imaginary parts.
proc envelope::noise_records {frequencies densities count dt f_low f_high seed records} {
    if {![string is integer -strict $count] || $count < 4 || ($count & ($count - 1))} {
        error "envelope: a record needs a power of two samples, got '$count'"
    }
    if {![string is integer -strict $records] || $records < 1} {
        error "envelope: '$records' records"
    }
    set bins [bins $frequencies $densities [expr {$count*$dt}] $f_low $f_high]
    if {[lindex $bins end-1] >= $count/2} {
        error "envelope: $f_high Hz lies at or above half the sample rate"
    }
    expr {srand(int($seed))}
    set two_pi [expr {2.0*acos(-1)}]
    set found {}
    for {set pair 0} {2*$pair < $records} {incr pair} {
        set re [lrepeat $count 0.0]
        set im [lrepeat $count 0.0]
        foreach {k amplitude} $bins {
            set a [expr {$two_pi*rand()}]
            set b [expr {$two_pi*rand()}]
            set ar [expr {0.5*$amplitude*cos($a)}]
            set ai [expr {0.5*$amplitude*sin($a)}]
            set br [expr {0.5*$amplitude*cos($b)}]
            set bi [expr {0.5*$amplitude*sin($b)}]
            lset re $k [expr {$ar - $bi}]
            lset im $k [expr {$ai + $br}]
            lset re [expr {$count - $k}] [expr {$ar + $bi}]
            lset im [expr {$count - $k}] [expr {$br - $ai}]
        }
        lassign [fourier $re $im] re im
        lappend found $re
        if {2*$pair + 1 < $records} {
            lappend found $im
        }
    }
    return $found
}

proc envelope::rms {samples} {
    if {[llength $samples] == 0} {
        error "envelope: no samples"
    }
    set sum 0.0
    foreach s $samples {
        set sum [expr {$sum + $s*$s}]
    }
    expr {sqrt($sum/[llength $samples])}
}

# Contributors to the integrated output noise, from the "onoise_total... =
# value" lines (V rms over the band) that ngspice prints of its noise2
# plot. An entry whose name extends another entry's by "." or "_" is a
# part of it (a transistor's id and 1overf, a resistor's _thermal) and is
# not counted again. A device is named by the instance that holds it, so
# the primitive, and a kit resistor's inner x0, are dropped. Returns the
# total and the device and power share pairs, the largest first.
proc envelope::noise_contributors {log} {
    set entries [dict create]
    foreach {line name value} [regexp -all -line -inline {^onoise_total(\S*) = (\S+)\s*$} $log] {
        if {![string is double -strict $value] || $value < 0} {
            error "envelope: noise entry 'onoise_total$name' is '$value'"
        }
        dict set entries $name $value
    }
    if {![dict exists $entries ""] || [dict get $entries ""] <= 0} {
        error "envelope: no positive onoise_total line"
    }
    set total [dict get $entries ""]
    dict unset entries ""
    if {[dict size $entries] == 0} {
        error "envelope: no device lines, so .noise ran without points per summary"
    }

    set powers [dict create]
    set sum 0.0
    dict for {name value} $entries {
        set part 0
        foreach separator {. _} {
            set end [string length $name]
            while {!$part && [set end [string last $separator $name [expr {$end - 1}]]] > 0} {
                set part [dict exists $entries [string range $name 0 $end-1]]
            }
        }
        if {$part} {
            continue
        }
        set path [string range $name 1 end]
        if {[regexp {^[a-z]\.(.+)$} $path -> inner]} {
            set components [lrange [split $inner .] 0 end-1]
            if {[lindex $components end] eq "x0"} {
                set components [lrange $components 0 end-1]
            }
            set device [join $components .]
            if {$device eq ""} {
                set device $inner
            }
        } else {
            set device $path
        }
        if {![dict exists $powers $device]} {
            dict set powers $device 0.0
        }
        dict set powers $device [expr {[dict get $powers $device] + $value*$value}]
        set sum [expr {$sum + $value*$value}]
    }
    if {abs($sum/($total*$total) - 1.0) > 0.01} {
        error [format "envelope: the devices' powers add to %.4g of the total's" [expr {$sum/($total*$total)}]]
    }
    set shares {}
    dict for {device power} $powers {
        lappend shares [list $device [expr {$power/($total*$total)}]]
    }
    list $total [lsort -real -decreasing -index 1 $shares]
}

# Margin of a threshold over a residual that lowers the trip point, in
# units of the noise
proc envelope::margin {threshold residual sigma} {
    foreach value [list $threshold $residual $sigma] {
        if {![string is double -strict $value]} {
            error "envelope: margin needs numbers, got '$threshold' '$residual' '$sigma'"
        }
    }
    if {$sigma <= 0} {
        error "envelope: a noise of $sigma V gives no margin"
    }
    expr {($threshold - abs($residual))/$sigma}
}
