# ==============================================================================
# envelope.tcl         fits and decoding of the chain's envelope model
# ==============================================================================

package require Tcl 8.6
package provide envelope 1.0

namespace eval envelope {
    namespace export ln_i0 law fit_law fit_knee compress interpolate \
        figures gain_db decode sensitivity noise_record rms available_peak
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

# The 1001 rule on decisions sampled once a clock, as the decoder applies
# it to the stream: the first pair of successive rising edges 20 to 27
# samples apart, whose first high run is under 14 samples, raises WAKE.
# The record decodes when that pair is the pattern's, its first edge within
# the samples of the first 1 bit and its second within those of the last.
# A record that starts high has a rising edge at its first sample.
proc envelope::decode {samples first last} {
    set rising {}
    set previous 0
    set index 0
    foreach sample $samples {
        if {$sample ni {0 1}} {
            error "envelope: decision '$sample' is not 0 or 1"
        }
        if {$sample == 1 && $previous == 0} {
            lappend rising $index
        }
        set previous $sample
        incr index
    }
    foreach a [lrange $rising 0 end-1] b [lrange $rising 1 end] {
        set spacing [expr {$b - $a}]
        if {$spacing < 20 || $spacing > 27} {
            continue
        }
        set run 0
        while {[lindex $samples $a+$run] == 1} {
            incr run
        }
        if {$run >= 14} {
            continue
        }
        lassign $first first_low first_high
        lassign $last last_low last_high
        return [expr {$a >= $first_low && $a <= $first_high && $b >= $last_low && $b <= $last_high}]
    }
    return 0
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

# ------------------------------------------------------------------------------
# Noise records
# ------------------------------------------------------------------------------

# Samples every dt over a record of length span, as a sum of cosines on
# the record's own frequency grid up to f_max, each of the power that the
# one-sided density (V/rtHz, log-log interpolated) holds in its bin, with
# phases drawn from the seed.
proc envelope::noise_record {frequencies densities span dt f_max seed} {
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
    set step [expr {1.0/$span}]
    set bins [expr {int($f_max/$step)}]
    if {$bins < 1} {
        error "envelope: no frequency bin below $f_max Hz"
    }
    expr {srand(int($seed))}
    set amplitudes {}
    set phases {}
    for {set k 1} {$k <= $bins} {incr k} {
        set f [expr {$k*$step}]
        set lf [expr {log($f)}]
        if {$lf <= [lindex $log_f 0]} {
            set ld [lindex $log_d 0]
        } elseif {$lf >= [lindex $log_f end]} {
            set ld [lindex $log_d end]
        } else {
            set ld [interpolate $log_f $log_d $lf]
        }
        lappend amplitudes [expr {sqrt(2.0*exp(2.0*$ld)*$step)}]
        lappend phases [expr {2.0*acos(-1)*rand()}]
    }
    set count [expr {int(round($span/$dt))}]
    set samples {}
    set two_pi [expr {2.0*acos(-1)}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i*$dt}]
        set sum 0.0
        set k 1
        foreach a $amplitudes p $phases {
            set sum [expr {$sum + $a*cos($two_pi*$k*$step*$t + $p)}]
            incr k
        }
        lappend samples $sum
    }
    return $samples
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
