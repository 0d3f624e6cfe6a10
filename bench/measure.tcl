namespace eval measure {
    namespace export *
}

# TABLES

# A wrdata table with vector names: a complex vector fills two columns, which become NAME.re and NAME.im.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "table $path holds no data"
    }
    set header [lindex $lines 0]
    set names {}
    set previous ""
    foreach word $header {
        if {$word eq $previous} {
            lset names end "$word.re"
            lappend names "$word.im"
            set previous ""
        } else {
            lappend names $word
            set previous $word
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $count} {
            error "table $path: a row has [llength $line] fields, the header $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "table $path: '$value' under $name is no number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "the table has no column $name"
    }
    return [dict get $table $name]
}

proc measure::complex_column {table name} {
    set result {}
    foreach re [column $table $name.re] im [column $table $name.im] {
        lappend result [list $re $im]
    }
    return $result
}

# COMPLEX ARITHMETIC

proc measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc measure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc measure::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc measure::carg_deg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}
}

proc measure::db20 {value} {
    if {$value <= 0.0} {
        error "no decibels of $value"
    }
    expr {20.0 * log10($value)}
}

# SMALL-SIGNAL FIGURES

# Index of the sweep point at frequency, within a relative tolerance.
proc measure::point_at {frequencies frequency} {
    set index 0
    foreach f $frequencies {
        if {abs($f - $frequency) <= 1e-6 * $frequency} {
            return $index
        }
        incr index
    }
    error "the sweep has no point at $frequency Hz"
}

# Voltage gain in dB at one frequency, from complex output and input columns.
proc measure::gain_db {frequencies output input frequency} {
    set index [point_at $frequencies $frequency]
    db20 [cabs [cdiv [lindex $output $index] [lindex $input $index]]]
}

# Worst S11 in dB over a band. The port is driven by an AC source of 1 V behind the reference impedance,
# so the incident wave is 1/2 and S11 = 2 V(port) - 1.
proc measure::s11_worst_db {frequencies port low high} {
    set worst 0.0
    set count 0
    foreach f $frequencies voltage $port {
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} {
            continue
        }
        set worst [expr {max($worst, [cabs [csub [cmul {2.0 0.0} $voltage] {1.0 0.0}]])}]
        incr count
    }
    if {$count < 2} {
        error "the sweep has $count points between $low and $high Hz"
    }
    db20 $worst
}

# Noise figure from the total output noise density and the part due to the source resistor.
proc measure::noise_figure_db {total source} {
    if {$source <= 0.0 || $total < $source} {
        error "output noise $total against $source from the source is no noise figure"
    }
    db20 [expr {$total / $source}]
}

# RMS noise from a density sweep (V/rtHz against rising frequency) between two frequencies. Each
# interval's power is integrated as the power law through its two ends.
proc measure::noise_rms {frequencies densities low high} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "the noise sweep is empty or ragged"
    }
    if {$low >= $high} {
        error "no band from $low to $high Hz"
    }
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end]} {
        error "the sweep from [lindex $frequencies 0] to [lindex $frequencies end] Hz does not hold $low to $high Hz"
    }
    set power 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        if {$f1 <= $f0} {
            error "the sweep does not rise at $f1 Hz"
        }
        if {$d0 <= 0.0 || $d1 <= 0.0} {
            error "a noise density of [expr {min($d0, $d1)}] at [expr {$d0 <= 0.0 ? $f0 : $f1}] Hz"
        }
        if {$f1 <= $low || $f0 >= $high} {
            continue
        }
        set slope [expr {2.0 * log($d1 / $d0) / log($f1 / $f0)}]
        set start [expr {max($f0, $low)}]
        set stop [expr {min($f1, $high)}]
        set s0 [expr {$d0 * $d0 * ($start / $f0) ** $slope}]
        if {abs($slope + 1.0) < 1e-9} {
            set power [expr {$power + $s0 * $start * log($stop / $start)}]
        } else {
            set power [expr {$power + $s0 * $start / ($slope + 1.0) * (($stop / $start) ** ($slope + 1.0) - 1.0)}]
        }
    }
    expr {sqrt($power)}
}

# Return ratio by Middlebrook's double injection. Voltage run: Va and Vb either side of the probe.
# Current run: Io flows from the driving side into the probe, Iin from the probe into the loaded side.
proc measure::return_ratio {va vb io iin} {
    set tv [cmul {-1.0 0.0} [cdiv $va $vb]]
    set ti [cmul {-1.0 0.0} [cdiv $io $iin]]
    cdiv [csub [cmul $tv $ti] {1.0 0.0}] [cadd [cadd $tv $ti] {2.0 0.0}]
}

# Phase margin in degrees of a return ratio swept upward in frequency: the worst over every downward unity
# crossing, with the phase unwrapped from the first point.
proc measure::phase_margin_deg {frequencies ratios} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $ratios]} {
        error "the loop sweep is empty or ragged"
    }
    if {[cabs [lindex $ratios 0]] <= 1.0} {
        error "the loop gain is below one at the first point"
    }
    # a loop of the right sign starts near 0 deg; one that starts near 180 deg is read as -180 deg
    set phases {}
    set previous ""
    foreach ratio $ratios {
        set phase [carg_deg $ratio]
        if {$previous eq "" && $phase > 90.0} {
            set phase [expr {$phase - 360.0}]
        } elseif {$previous ne ""} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        lappend phases $phase
        set previous $phase
    }
    set worst ""
    for {set index 1} {$index < [llength $ratios]} {incr index} {
        set high [cabs [lindex $ratios [expr {$index - 1}]]]
        set low [cabs [lindex $ratios $index]]
        if {$high < 1.0 || $low >= 1.0} {
            continue
        }
        # log-linear interpolation to the unity crossing
        set share [expr {log($high) / (log($high) - log($low))}]
        set phase0 [lindex $phases [expr {$index - 1}]]
        set phase [expr {$phase0 + $share * ([lindex $phases $index] - $phase0)}]
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    if {$worst eq ""} {
        error "the loop gain never falls through one"
    }
    return $worst
}

# LINE FIT

# Worst deviation from the least-squares line through the points with x in [low, high], in % of the
# line's span over that range. The points must reach within 2 % of the range's ends.
proc measure::line_error_pct {xs ys low high} {
    set points {}
    foreach x $xs y $ys {
        if {$x >= $low && $x <= $high} {
            lappend points $x $y
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 5} {
        error "$count points between $low and $high, too few for a line"
    }
    set reach [expr {0.02 * ($high - $low)}]
    set inside [lmap {x y} $points {set x}]
    if {[tcl::mathfunc::min {*}$inside] > $low + $reach || [tcl::mathfunc::max {*}$inside] < $high - $reach} {
        error "the sweep does not reach both ends of $low to $high"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant == 0.0} {
        error "the abscissa does not move"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set span [expr {abs($slope) * ($high - $low)}]
    if {$span == 0.0} {
        error "the fitted line is flat"
    }
    set worst 0.0
    foreach {x y} $points {
        set deviation [expr {abs($y - ($intercept + $slope * $x))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    expr {100.0 * $worst / $span}
}

# TRANSIENT FIGURES

# The samples inside [start, stop], with both ends interpolated onto the window's edges.
proc measure::clip {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "the run is empty or ragged"
    }
    if {$start >= $stop || [lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "the run does not cover $start to $stop s"
    }
    set clipped_times {}
    set clipped_values {}
    set t0 [lindex $times 0]
    set x0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] x1 [lrange $values 1 end] {
        if {$t1 <= $t0} {
            error "the run's time does not rise at $t1 s"
        }
        if {$t0 >= $start && $t0 <= $stop} {
            lappend clipped_times $t0
            lappend clipped_values $x0
        }
        foreach edge [list $start $stop] {
            if {$t0 < $edge && $edge < $t1} {
                lappend clipped_times $edge
                lappend clipped_values [expr {$x0 + ($x1 - $x0) * ($edge - $t0) / ($t1 - $t0)}]
            }
        }
        set t0 $t1
        set x0 $x1
    }
    if {$t0 <= $stop} {
        lappend clipped_times $t0
        lappend clipped_values $x0
    }
    if {[llength $clipped_times] < 3} {
        error "too few samples between $start and $stop s"
    }
    list $clipped_times $clipped_values
}

# Trapezoidal integral of unevenly spaced samples.
proc measure::integral {times values} {
    set sum 0.0
    set t0 [lindex $times 0]
    set x0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] x1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ($x0 + $x1)}]
        set t0 $t1
        set x0 $x1
    }
    return $sum
}

# Amplitude of the component at frequency over [start, stop]. The window should hold whole periods.
proc measure::fourier_amplitude {times values frequency start stop} {
    lassign [clip $times $values $start $stop] times values
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set in_phase [lmap t $times x $values {expr {$x * cos($omega * $t)}}]
    set quadrature [lmap t $times x $values {expr {$x * sin($omega * $t)}}]
    expr {2.0 * hypot([integral $times $in_phase], [integral $times $quadrature]) / ($stop - $start)}
}

proc measure::mean {times values start stop} {
    lassign [clip $times $values $start $stop] times values
    expr {[integral $times $values] / ($stop - $start)}
}

# Power drawn from a supply: the mean of v*i, where i flows out of the source's positive terminal.
proc measure::supply_power {times volts amperes start stop} {
    set products {}
    foreach v $volts i $amperes {
        lappend products [expr {$v * $i}]
    }
    set power [mean $times $products $start $stop]
    if {$power <= 0.0} {
        error "the supply delivers no power ($power W)"
    }
    return $power
}

proc measure::minimum {times values start stop} {
    tcl::mathfunc::min {*}[lindex [clip $times $values $start $stop] 1]
}

proc measure::maximum {times values start stop} {
    tcl::mathfunc::max {*}[lindex [clip $times $values $start $stop] 1]
}
