# ==============================================================================
# twoport.tcl          two-port stability and gain figures
# ==============================================================================

package require Tcl 8.6
package provide twoport 1.0

namespace eval twoport {
    namespace export read_touchstone rollett_k delta msg_db mag_db \
        source_circle load_circle rmin_series deembed_series embed_series \
        sweep
}

# ------------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
# ------------------------------------------------------------------------------

proc twoport::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc twoport::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc twoport::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc twoport::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        error "twoport: division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc twoport::cconj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc twoport::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc twoport::cscale {a k} {
    list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}]
}

# Complex number from magnitude and angle in degrees
proc twoport::polar {magnitude degrees} {
    set radians [expr {$degrees*acos(-1)/180.0}]
    list [expr {$magnitude*cos($radians)}] [expr {$magnitude*sin($radians)}]
}

# ------------------------------------------------------------------------------
# Touchstone reader
# ------------------------------------------------------------------------------

# Returns a dict with z0 and points, a list of {freq_hz s11 s21 s12 s22}.
# Version 1 files only, 2-port, any of the RI, MA and DB formats.
proc twoport::read_touchstone {path} {
    if {[catch {open $path r} channel]} {
        error "twoport: cannot read $path"
    }
    set text [read $channel]
    close $channel

    set scale  1e9
    set format MA
    set z0     50.0
    set option_seen 0
    set numbers {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }

        # option line
        if {[string index $line 0] eq "#"} {
            if {$option_seen} {
                error "twoport: $path:$line_number: second option line"
            }
            set option_seen 1
            set words [string toupper [string range $line 1 end]]
            for {set i 0} {$i < [llength $words]} {incr i} {
                set word [lindex $words $i]
                switch -- $word {
                    HZ  { set scale 1.0 }
                    KHZ { set scale 1e3 }
                    MHZ { set scale 1e6 }
                    GHZ { set scale 1e9 }
                    S   { }
                    RI - MA - DB { set format $word }
                    R {
                        incr i
                        set z0 [lindex $words $i]
                        if {![string is double -strict $z0] || $z0 <= 0} {
                            error "twoport: $path:$line_number: bad reference impedance"
                        }
                    }
                    Y - Z - H - G {
                        error "twoport: $path:$line_number: only S-parameters are read"
                    }
                    default {
                        error "twoport: $path:$line_number: unknown option '$word'"
                    }
                }
            }
            continue
        }

        # bracketed keywords of version 2
        if {[string index $line 0] eq "\["} {
            error "twoport: $path:$line_number: Touchstone version 2 keywords are not read"
        }

        if {!$option_seen} {
            error "twoport: $path:$line_number: data before the option line"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                error "twoport: $path:$line_number: '$word' is not a number"
            }
            lappend numbers $word
        }
    }

    if {!$option_seen} {
        error "twoport: $path: no option line"
    }
    if {[llength $numbers] == 0} {
        error "twoport: $path: no data"
    }
    if {[llength $numbers] % 9 != 0} {
        error "twoport: $path: [llength $numbers] numbers, not a 2-port file (9 per frequency)"
    }

    # frequency points
    set points {}
    set last -1.0
    foreach {f a1 b1 a2 b2 a3 b3 a4 b4} $numbers {
        set f [expr {$f*$scale}]
        if {$f <= $last} {
            error "twoport: $path: frequencies do not increase at $f Hz"
        }
        set last $f
        set point [list $f]
        foreach {a b} [list $a1 $b1 $a2 $b2 $a3 $b3 $a4 $b4] {
            switch -- $format {
                RI { lappend point [list [expr {double($a)}] [expr {double($b)}]] }
                MA { lappend point [polar $a $b] }
                DB { lappend point [polar [expr {10.0**($a/20.0)}] $b] }
            }
        }
        lappend points $point
    }
    dict create z0 $z0 points $points
}

# ------------------------------------------------------------------------------
# Stability and gain
# ------------------------------------------------------------------------------

proc twoport::delta {s11 s12 s21 s22} {
    csub [cmul $s11 $s22] [cmul $s12 $s21]
}

proc twoport::rollett_k {s11 s12 s21 s22} {
    set loop [cabs [cmul $s12 $s21]]
    if {$loop == 0.0} {
        error "twoport: S12 S21 is zero, k is unbounded"
    }
    set d [cabs [delta $s11 $s12 $s21 $s22]]
    expr {(1.0 - [cabs $s11]**2 - [cabs $s22]**2 + $d**2) / (2.0*$loop)}
}

# Maximum stable gain |S21/S12| in dB
proc twoport::msg_db {s12 s21} {
    if {[cabs $s12] == 0.0} {
        error "twoport: S12 is zero, MSG is unbounded"
    }
    expr {10.0*log10([cabs $s21]/[cabs $s12])}
}

# Maximum available gain in dB, defined where k > 1
proc twoport::mag_db {s11 s12 s21 s22} {
    set k [rollett_k $s11 $s12 $s21 $s22]
    if {$k <= 1.0} {
        error "twoport: k = $k, MAG is defined only where k > 1"
    }
    expr {[msg_db $s12 $s21] + 10.0*log10($k - sqrt($k*$k - 1.0))}
}

# Stability circles as {center radius}, center a complex pair.
# The boundary in the source plane is where |Gamma_out| = 1.
proc twoport::source_circle {s11 s12 s21 s22} {
    set d [delta $s11 $s12 $s21 $s22]
    set denominator [expr {[cabs $s11]**2 - [cabs $d]**2}]
    if {$denominator == 0.0} {
        error "twoport: the source stability circle is a line"
    }
    set center [cscale [cconj [csub $s11 [cmul $d [cconj $s22]]]] [expr {1.0/$denominator}]]
    set radius [expr {[cabs [cmul $s12 $s21]] / abs($denominator)}]
    list $center $radius
}

proc twoport::load_circle {s11 s12 s21 s22} {
    source_circle $s22 $s21 $s12 $s11
}

# ------------------------------------------------------------------------------
# Series resistance at port 1
# ------------------------------------------------------------------------------

# S-parameters of the two-port with a series impedance z added (sign 1)
# or removed (sign -1) in front of port 1, through the ABCD matrix.
proc twoport::series_port1 {s11 s12 s21 s22 z z0 sign} {
    set one {1.0 0.0}
    set two_s21 [cscale $s21 2.0]

    # S to ABCD
    set p [cadd $one $s11]
    set m [csub $one $s11]
    set q [cadd $one $s22]
    set n [csub $one $s22]
    set s12s21 [cmul $s12 $s21]
    set a [cdiv [cadd [cmul $p $n] $s12s21] $two_s21]
    set b [cscale [cdiv [csub [cmul $p $q] $s12s21] $two_s21] $z0]
    set c [cscale [cdiv [csub [cmul $m $n] $s12s21] $two_s21] [expr {1.0/$z0}]]
    set d [cdiv [cadd [cmul $m $q] $s12s21] $two_s21]

    # series element in front
    set zs [list [expr {$sign*$z}] 0.0]
    set a [cadd $a [cmul $zs $c]]
    set b [cadd $b [cmul $zs $d]]

    # ABCD to S
    set bz [cscale $b [expr {1.0/$z0}]]
    set cz [cscale $c $z0]
    set denominator [cadd [cadd $a $bz] [cadd $cz $d]]
    set determinant [csub [cmul $a $d] [cmul $b $c]]
    set t11 [cdiv [csub [cadd $a $bz] [cadd $cz $d]] $denominator]
    set t12 [cdiv [cscale $determinant 2.0] $denominator]
    set t21 [cdiv {2.0 0.0} $denominator]
    set t22 [cdiv [csub [cadd $bz $d] [cadd $a $cz]] $denominator]
    list $t11 $t12 $t21 $t22
}

proc twoport::embed_series {s11 s12 s21 s22 r z0} {
    series_port1 $s11 $s12 $s21 $s22 $r $z0 1
}

proc twoport::deembed_series {s11 s12 s21 s22 r z0} {
    series_port1 $s11 $s12 $s21 $s22 $r $z0 -1
}

# Least series input resistance that keeps every passive source out of the
# unstable part of the source plane: the constant-resistance circle r is
# tangent to the source stability circle. Returns ohms, 0 where no source
# is unstable and Inf where no resistance helps.
proc twoport::rmin_series {s11 s12 s21 s22 z0} {
    lassign [source_circle $s11 $s12 $s21 $s22] center radius
    lassign $center cx cy

    # Gamma_s = 0 gives |Gamma_out| = |S22|
    set origin_stable [expr {[cabs $s22] < 1.0}]
    set origin_inside [expr {hypot($cx, $cy) < $radius}]
    set stable_inside [expr {$origin_stable == $origin_inside}]

    if {![clear_of_circle 0.0 $cx $cy $radius $stable_inside]} {
        set low 0.0
        set high 1.0
        while {![clear_of_circle $high $cx $cy $radius $stable_inside]} {
            set high [expr {$high*2.0}]
            if {$high > 1e9} {
                return Inf
            }
        }
        for {set i 0} {$i < 200 && ($high - $low) > 1e-12*$high} {incr i} {
            set middle [expr {0.5*($low + $high)}]
            if {[clear_of_circle $middle $cx $cy $radius $stable_inside]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        return [expr {$high*$z0}]
    }
    return 0.0
}

# Whether the constant-resistance disk r lies wholly in the stable region
proc twoport::clear_of_circle {r cx cy radius stable_inside} {
    set center [expr {$r/(1.0 + $r)}]
    set rho    [expr {1.0/(1.0 + $r)}]
    set distance [expr {hypot($cx - $center, $cy)}]
    if {$stable_inside} {
        return [expr {$distance + $rho <= $radius}]
    }
    expr {$distance >= $radius + $rho}
}

# ------------------------------------------------------------------------------
# Figures over a sweep
# ------------------------------------------------------------------------------

# Returns a dict of k_min, delta_max, the frequencies at which they occur,
# msg_db at the point nearest to at_hz, and rmin_ohm, the largest Rmin of the
# sweep after removing the drawn series resistance rseries at port 1.
proc twoport::sweep {data at_hz rseries} {
    set z0 [dict get $data z0]
    set k_min Inf
    set delta_max -1.0
    set rmin 0.0
    set nearest Inf
    foreach point [dict get $data points] {
        lassign $point f s11 s21 s12 s22
        set k [rollett_k $s11 $s12 $s21 $s22]
        set d [cabs [delta $s11 $s12 $s21 $s22]]
        if {$k < $k_min} {
            set k_min $k
            set k_min_hz $f
        }
        if {$d > $delta_max} {
            set delta_max $d
            set delta_max_hz $f
        }
        if {abs($f - $at_hz) < $nearest} {
            set nearest [expr {abs($f - $at_hz)}]
            set msg [msg_db $s12 $s21]
        }
        lassign [deembed_series $s11 $s12 $s21 $s22 $rseries $z0] c11 c12 c21 c22
        set r [rmin_series $c11 $c12 $c21 $c22 $z0]
        if {$r > $rmin} {
            set rmin $r
            set rmin_hz $f
        }
    }
    set result [dict create k_min $k_min k_min_hz $k_min_hz \
        delta_max $delta_max delta_max_hz $delta_max_hz msg_db $msg rmin_ohm $rmin]
    if {[info exists rmin_hz]} {
        dict set result rmin_hz $rmin_hz
    }
    return $result
}
