source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable tone 2.44e9
    variable periods 20
}

# SOURCE POWER

# EMF peak of a 50 ohm source of available power P: sqrt(8 * 50 * P).
proc model::source_emf {dbm} {
    expr {sqrt(0.4 * 10.0 ** ($dbm / 10.0))}
}

proc model::source_dbm {emf} {
    if {$emf <= 0.0} {
        error "no source power for an EMF of $emf V"
    }
    expr {10.0 * log10($emf * $emf / 0.4)}
}

# LINE FIT

# Least-squares line through the points, as {slope intercept}.
proc model::fit_line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "$count abscissas against [llength $ys] ordinates"
    }
    if {$count < 2} {
        error "$count points, too few for a line"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant <= 1e-12 * $count * $sxx} {
        error "the abscissa does not move"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    list $slope [expr {($sy - $slope * $sx) / $count}]
}

# The pairs of two lists whose key lies in [low, high], as two lists.
proc model::select {keys xs ys low high} {
    set chosen_x {}
    set chosen_y {}
    foreach key $keys x $xs y $ys {
        if {$key >= $low && $key <= $high} {
            lappend chosen_x $x
            lappend chosen_y $y
        }
    }
    list $chosen_x $chosen_y
}

# SEARCH

# Nelder-Mead minimum of a command prefix taking one point (a list). Restarts once from the best
# point, because a simplex can collapse on a slope before it reaches the floor.
proc model::minimize {cost start steps {iterations 4000} {tolerance 1e-14}} {
    set best $start
    foreach round {1 2} {
        set best [simplex $cost $best $steps $iterations $tolerance]
    }
    return $best
}

proc model::simplex {cost start steps iterations tolerance} {
    set size [llength $start]
    set points [list $start]
    for {set axis 0} {$axis < $size} {incr axis} {
        set point $start
        lset point $axis [expr {[lindex $start $axis] + [lindex $steps $axis]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$cost $point}]
    for {set step 0} {$step < $iterations} {incr step} {
        set order [lsort -real -indices $values]
        set points [lmap index $order {lindex $points $index}]
        set values [lmap index $order {lindex $values $index}]
        if {abs([lindex $values end] - [lindex $values 0]) <= $tolerance * (abs([lindex $values 0]) + $tolerance)} {
            break
        }
        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap c $centre p $point {expr {$c + $p / $size}}]
        }
        set worst [lindex $points end]
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
            continue
        }
        set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
        set contracted_value [{*}$cost $contracted]
        if {$contracted_value < [lindex $values end]} {
            lset points end $contracted
            lset values end $contracted_value
            continue
        }
        # shrink towards the best point
        set first [lindex $points 0]
        for {set index 1} {$index <= $size} {incr index} {
            set point [lmap b $first p [lindex $points $index] {expr {0.5 * ($b + $p)}}]
            lset points $index $point
            lset values $index [{*}$cost $point]
        }
    }
    set index [lindex [lsort -real -indices $values] 0]
    lindex $points $index
}

# AMPLIFIER LAW

# Rapp compression as crestsense_law::amplify in model/crestsense_model.sv.
proc model::rapp {rfin gain_db out_sat sharpness} {
    set linear [expr {10.0 ** ($gain_db / 20.0) * $rfin}]
    set sign [expr {$linear < 0.0 ? -1.0 : 1.0}]
    set linear [expr {abs($linear)}]
    expr {$sign * $linear / (1.0 + ($linear / $out_sat) ** (2.0 * $sharpness)) ** (1.0 / (2.0 * $sharpness))}
}

proc model::rapp_cost {rfins gains sharpness point} {
    lassign $point gain_db log_sat log_sharpness
    if {$sharpness ne ""} {
        set log_sharpness [expr {log($sharpness)}]
    }
    set sum 0.0
    foreach rfin $rfins gain $gains {
        set out [rapp $rfin $gain_db [expr {exp($log_sat)}] [expr {exp($log_sharpness)}]]
        set sum [expr {$sum + (20.0 * log10($out / $rfin) - $gain) ** 2}]
    }
    return $sum
}

# GAIN_DB, OUT_SAT and SHARPNESS by least squares on the gain in dB against the input amplitude,
# with SHARPNESS held where one is given.
proc model::fit_rapp {rfins gains {sharpness ""}} {
    if {[llength $rfins] != [llength $gains] || [llength $rfins] < 4} {
        error "[llength $rfins] amplitudes against [llength $gains] gains, too few for the compression law"
    }
    foreach rfin $rfins {
        if {$rfin <= 0.0} {
            error "an input amplitude of $rfin V"
        }
    }
    set order [lsort -real -indices $rfins]
    set small [lindex $gains [lindex $order 0]]
    set largest [lindex $rfins [lindex $order end]]
    set start [list $small [expr {log(10.0 ** ($small / 20.0) * $largest)}]]
    if {$sharpness eq ""} {
        lassign [minimize [list model::rapp_cost $rfins $gains ""] [list {*}$start 0.0] {0.5 0.3 0.3}] \
            gain_db log_sat log_sharpness
        return [list $gain_db [expr {exp($log_sat)}] [expr {exp($log_sharpness)}]]
    }
    lassign [minimize [list model::rapp_cost $rfins $gains $sharpness] $start {0.5 0.3}] gain_db log_sat
    list $gain_db [expr {exp($log_sat)}] $sharpness
}

# COMPRESSION

# Input 1 dB compression point: the first fall of the gain 1 dB below its value at the lowest
# level, interpolated between the levels either side.
proc model::input_p1db {powers gains} {
    if {[llength $powers] != [llength $gains] || [llength $powers] < 2} {
        error "[llength $powers] levels against [llength $gains] gains, too few for a compression point"
    }
    set previous_power ""
    foreach power $powers {
        if {$previous_power ne "" && $power <= $previous_power} {
            error "the levels do not rise at $power dBm"
        }
        set previous_power $power
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set index 1} {$index < [llength $powers]} {incr index} {
        set gain [lindex $gains $index]
        if {$gain > $target} {
            continue
        }
        set low_power [lindex $powers [expr {$index - 1}]]
        set low_gain [lindex $gains [expr {$index - 1}]]
        set power [lindex $powers $index]
        return [expr {$low_power + ($power - $low_power) * ($low_gain - $target) / ($low_gain - $gain)}]
    }
    error "the gain never falls 1 dB below [format %.3f [lindex $gains 0]] dB up to $previous_power dBm"
}

# Worst |candidate - reference| over the levels at or below the limit.
proc model::worst_error {powers reference candidate limit} {
    if {[llength $powers] != [llength $reference] || [llength $powers] != [llength $candidate]} {
        error "[llength $powers] levels against [llength $reference] and [llength $candidate] values"
    }
    set worst ""
    foreach power $powers r $reference c $candidate {
        if {$power > $limit} {
            continue
        }
        set error [expr {abs($c - $r)}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no level at or below $limit dBm"
    }
    return $worst
}

# TWO TONES

# Amplitude of the component at a bin of samples spread evenly over one period.
proc model::dft_amplitude {samples bin} {
    set count [llength $samples]
    if {$count < 2 * $bin + 2} {
        error "$count samples are too few for bin $bin"
    }
    set re 0.0
    set im 0.0
    set index 0
    foreach sample $samples {
        set angle [expr {2.0 * acos(-1) * $bin * $index / $count}]
        set re [expr {$re + $sample * cos($angle)}]
        set im [expr {$im - $sample * sin($angle)}]
        incr index
    }
    expr {2.0 * hypot($re, $im) / $count}
}

# Per-tone output fundamental and third-order product from one period of the output envelope
# of two equal tones (input 2A cos(2 pi fm t)). Each envelope line at k fm is split equally
# between the tones at f0 +- k fm.
proc model::two_tone {samples} {
    list [expr {[dft_amplitude $samples 1] / 2.0}] [expr {[dft_amplitude $samples 3] / 2.0}]
}

# Input intercept in dBm from the per-tone input power and the two output amplitudes.
proc model::intercept_dbm {input_dbm fundamental product} {
    if {$fundamental <= 0.0 || $product <= 0.0} {
        error "no intercept from a fundamental of $fundamental and a product of $product"
    }
    expr {$input_dbm + 10.0 * log10($fundamental / $product)}
}

# DETECTOR

proc model::detector {rfout zero slope knee} {
    expr {$zero + $slope * (sqrt($rfout * $rfout + $knee * $knee) - $knee)}
}

# Sum of squares of the best line in the knee's basis, with that line.
proc model::detector_residual {amplitudes veds knee} {
    set basis [lmap a $amplitudes {expr {sqrt($a * $a + $knee * $knee) - $knee}}]
    lassign [fit_line $basis $veds] slope zero
    set sum 0.0
    foreach b $basis v $veds {
        set sum [expr {$sum + ($zero + $slope * $b - $v) ** 2}]
    }
    list $sum $zero $slope
}

# VED_ZERO, VED_SLOPE and VED_KNEE. The knee is searched over 1 mV to 1 V on a log grid and then
# by golden section, with the line fitted exactly at each knee.
proc model::fit_detector {amplitudes veds} {
    if {[llength $amplitudes] != [llength $veds] || [llength $amplitudes] < 4} {
        error "[llength $amplitudes] amplitudes against [llength $veds] levels, too few for the detector law"
    }
    set steps 60
    set best_index 0
    set best ""
    for {set index 0} {$index <= $steps} {incr index} {
        set knee [expr {1e-3 * 1000.0 ** (double($index) / $steps)}]
        set sum [lindex [detector_residual $amplitudes $veds $knee] 0]
        if {$best eq "" || $sum < $best} {
            set best $sum
            set best_index $index
        }
    }
    set low [expr {log(1e-3) + log(1000.0) * max(0, $best_index - 1) / $steps}]
    set high [expr {log(1e-3) + log(1000.0) * min($steps, $best_index + 1) / $steps}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set round 0} {$round < 60} {incr round} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [detector_residual $amplitudes $veds [expr {exp($left)}]] 0] <
            [lindex [detector_residual $amplitudes $veds [expr {exp($right)}]] 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    set knee [expr {exp(($low + $high) / 2.0)}]
    lassign [detector_residual $amplitudes $veds $knee] sum zero slope
    list $zero $slope $knee
}

# SETTLING

# Time from a step to the first crossing of 1 - 1/e of the way from the start to the final level.
proc model::settling_time {times values step start final} {
    if {$final == $start} {
        error "the step moves nothing"
    }
    set level [expr {$start + (1.0 - exp(-1.0)) * ($final - $start)}]
    set sign [expr {$final > $start ? 1.0 : -1.0}]
    set t0 ""
    foreach t1 $times x1 $values {
        if {$t1 > $step && $sign * ($x1 - $level) >= 0.0} {
            if {$t0 eq "" || $sign * ($x0 - $level) >= 0.0} {
                return [expr {$t1 - $step}]
            }
            set crossing [expr {$t0 + ($t1 - $t0) * ($level - $x0) / ($x1 - $x0)}]
            return [expr {max($crossing, $step) - $step}]
        }
        set t0 $t1
        set x0 $x1
    }
    error "the step never reaches 63 % of its way"
}

# RUNS

# A run's 2.44 GHz amplitudes of V(RFIN) and V(RFOUT) and mean LNA current over its last periods.
proc model::level_figures {table stop} {
    variable tone
    variable periods
    set times [measure::column $table time]
    set start [expr {$stop - $periods / $tone}]
    list [measure::fourier_amplitude $times [measure::column $table v(rfin)] $tone $start $stop] \
        [measure::fourier_amplitude $times [measure::column $table v(rfout)] $tone $start $stop] \
        [measure::mean $times [measure::column $table ils] $start $stop]
}

# A deck from its template: every $NAME must be given.
proc model::fill {template values} {
    set pairs {}
    foreach name [lsort -decreasing [dict keys $values]] {
        lappend pairs "\$$name" [dict get $values $name]
    }
    set text [string map $pairs $template]
    if {[regexp {\$[A-Za-z_]\w*} $text left]} {
        error "the deck leaves $left unset"
    }
    return $text
}

# Lines of an ngspice log that void its run. A failed measure is one of them.
proc model::log_errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|is not a valid|^Undefined parameter|Too (few|many) parameters|failed!|= *failed}
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
