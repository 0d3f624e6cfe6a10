source [file join [file dirname [file dirname [file normalize [info script]]]] bench measure.tcl]
package require math::fourier
package require math::optimize
package require math::statistics

namespace eval model {
    variable tone 2.44e9
    variable periods 20
    variable two_tones {2.43e9 2.45e9}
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
    if {$count < 3} {
        error "$count points, too few for a line"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "'$value' is no number"
        }
    }
    if {[tcl::mathfunc::max {*}$xs] == [tcl::mathfunc::min {*}$xs]} {
        error "the abscissa does not move"
    }
    # linear-model divides by the spread of the ordinate as well
    if {[tcl::mathfunc::max {*}$ys] == [tcl::mathfunc::min {*}$ys]} {
        return [list 0.0 [lindex $ys 0]]
    }
    lassign [math::statistics::linear-model $xs $ys] intercept slope
    list $slope $intercept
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

# Nelder-Mead minimum of a command prefix that takes the coordinates as arguments. Restarts once
# from the best point, because a simplex can collapse on a slope before it reaches the floor.
proc model::minimize {cost start steps} {
    set best $start
    foreach round {1 2} {
        set result [math::optimize::nelderMead $cost $best -scale $steps -ftol 1e-12 -maxiter 8000]
        set best [dict get $result x]
    }
    if {[dict get $result status] ne "ok"} {
        error "the simplex did not settle within its iterations"
    }
    return $best
}

# AMPLIFIER LAW

# Rapp compression as crestsense_law::amplify in model/crestsense_model.sv.
proc model::rapp {rfin gain_db out_sat sharpness} {
    set linear [expr {10.0 ** ($gain_db / 20.0) * $rfin}]
    set sign [expr {$linear < 0.0 ? -1.0 : 1.0}]
    set ratio [expr {abs($linear) / $out_sat}]
    if {$ratio <= 1.0} {
        return [expr {$sign * abs($linear) / (1.0 + $ratio ** (2.0 * $sharpness)) ** (1.0 / (2.0 * $sharpness))}]
    }
    expr {$sign * $out_sat / (1.0 + $ratio ** (-2.0 * $sharpness)) ** (1.0 / (2.0 * $sharpness))}
}

# The law on a signed envelope as {in-phase quadrature}: Rapp amplitude and a phase lag of AM_PM
# radians per V^2 of RFIN, as crestsense_law::amplify and crestsense_law::phase_lag.
proc model::amplify {rfin gain_db out_sat sharpness am_pm} {
    set amplitude [rapp $rfin $gain_db $out_sat $sharpness]
    set lag [expr {$am_pm * $rfin * $rfin}]
    list [expr {$amplitude * cos($lag)}] [expr {-$amplitude * sin($lag)}]
}

# Coordinates of the search: the gain, the limit as a share of its bound, and the exponent's log.
proc model::rapp_point {limit gain_db share log_sharpness} {
    list $gain_db [expr {$limit / (1.0 + exp(-$share))}] [expr {exp($log_sharpness)}]
}

proc model::rapp_cost {rfins gains limit gain_db share log_sharpness} {
    # outside these the exponent or the limit stops moving the law
    if {abs($share) > 30.0 || abs($log_sharpness) > 4.0} {
        return 1e30
    }
    lassign [rapp_point $limit $gain_db $share $log_sharpness] gain_db out_sat sharpness
    set sum 0.0
    foreach rfin $rfins gain $gains {
        set out [rapp $rfin $gain_db $out_sat $sharpness]
        set sum [expr {$sum + (20.0 * log10($out / $rfin) - $gain) ** 2}]
    }
    return $sum
}

# GAIN_DB, OUT_SAT and SHARPNESS by least squares on the gain in dB against the input amplitude,
# with OUT_SAT kept below the limit.
proc model::fit_rapp {rfins gains limit} {
    if {[llength $rfins] != [llength $gains] || [llength $rfins] < 4} {
        error "[llength $rfins] amplitudes against [llength $gains] gains, too few for the compression law"
    }
    foreach rfin $rfins {
        if {$rfin <= 0.0} {
            error "an input amplitude of $rfin V"
        }
    }
    if {$limit <= 0.0} {
        error "an output limit of $limit V"
    }
    set order [lsort -real -indices $rfins]
    set small [lindex $gains [lindex $order 0]]
    set largest [expr {10.0 ** ($small / 20.0) * [lindex $rfins [lindex $order end]]}]
    set share [expr {min(0.95, 1.5 * $largest / $limit)}]
    set start [list $small [expr {log($share / (1.0 - $share))}] 0.0]
    rapp_point $limit {*}[minimize [list model::rapp_cost $rfins $gains $limit] $start {0.5 1.0 0.3}]
}

# TWO TONES

# The law's output over one period of the beat of two equal tones of the given amplitude each,
# which sum to the envelope 2A cos, as {in-phase quadrature} lists.
proc model::envelope {amplitude count gain_db out_sat sharpness am_pm} {
    set in_phase {}
    set quadrature {}
    for {set index 0} {$index < $count} {incr index} {
        set rfin [expr {2.0 * $amplitude * cos(2.0 * acos(-1) * $index / $count)}]
        lassign [amplify $rfin $gain_db $out_sat $sharpness $am_pm] real imaginary
        lappend in_phase $real
        lappend quadrature $imaginary
    }
    list $in_phase $quadrature
}

# Amplitude of the line at a bin of a complex envelope sampled evenly over one period.
proc model::envelope_line {in_phase quadrature bin} {
    set count [llength $in_phase]
    if {$count != [llength $quadrature]} {
        error "$count in-phase samples against [llength $quadrature] in quadrature"
    }
    if {$count < 2 * $bin + 2} {
        error "$count samples are too few for bin $bin"
    }
    set spectrum [math::fourier::dft [lmap real $in_phase imaginary $quadrature {list $real $imaginary}]]
    lassign [lindex $spectrum $bin] real imaginary
    expr {hypot($real, $imaginary) / $count}
}

# Per-tone output fundamental and third-order product of the law's envelope. The beat is even in
# time, so each line at k fm holds exactly the tone or product at f0 + k fm.
proc model::two_tone {in_phase quadrature} {
    list [envelope_line $in_phase $quadrature 1] [envelope_line $in_phase $quadrature 3]
}

# Input intercept in dBm from the per-tone input power and the two output amplitudes.
proc model::intercept_dbm {input_dbm fundamental product} {
    if {$fundamental <= 0.0 || $product <= 0.0} {
        error "no intercept from a fundamental of $fundamental and a product of $product"
    }
    expr {$input_dbm + 10.0 * log10($fundamental / $product)}
}

proc model::phase_cost {amplitude count gain_db out_sat sharpness ratio_db am_pm} {
    lassign [two_tone {*}[envelope $amplitude $count $gain_db $out_sat $sharpness $am_pm]] fundamental product
    expr {(20.0 * log10($fundamental / $product) - $ratio_db) ** 2}
}

# AM_PM that gives the law's two-tone the wanted fundamental-to-product ratio in dB. The search
# stops where the envelope's peak lags a quarter turn. The amplitude law alone may already give a
# larger product, and then AM_PM is 0.
proc model::fit_am_pm {amplitude count gain_db out_sat sharpness ratio_db} {
    if {$amplitude <= 0.0} {
        error "a tone amplitude of $amplitude V"
    }
    set highest [expr {acos(0.0) / (2.0 * $amplitude) ** 2}]
    lassign [math::optimize::min_bound_1d \
        [list model::phase_cost $amplitude $count $gain_db $out_sat $sharpness $ratio_db] 0.0 $highest \
        -relerror 1e-9 -abserror [expr {1e-12 * $highest}] -maxiter 200] am_pm
    if {$am_pm > 0.999 * $highest} {
        error "the two-tone asks for a phase lag beyond a quarter turn at the envelope's peak"
    }
    return $am_pm
}

# TRANSISTOR TWO-TONE

# Amplitudes at RFOUT of the lower product, the two tones and the upper product over a window.
proc model::tone_lines {table start stop} {
    variable two_tones
    lassign $two_tones low high
    set spacing [expr {$high - $low}]
    set times [measure::column $table time]
    set output [measure::column $table v(rfout)]
    lmap frequency [list [expr {$low - $spacing}] $low $high [expr {$high + $spacing}]] {
        measure::fourier_amplitude $times $output $frequency $start $stop
    }
}

# Input intercept from the lines at one per-tone input power: the lower of the intercepts that each
# tone gives with the product beside it.
proc model::tone_intercept_dbm {input_dbm lines} {
    if {[llength $lines] != 4} {
        error "[llength $lines] lines, not a product, two tones and a product"
    }
    lassign $lines lower_product lower_tone upper_tone upper_product
    expr {min([intercept_dbm $input_dbm $lower_tone $lower_product], [intercept_dbm $input_dbm $upper_tone $upper_product])}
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

# Each level's part in the amplitude law: up to the limit, alternate levels from the first are
# fitted and those between judged, and the highest level at or below the limit is always fitted,
# so that every judged level lies between two fitted ones and none is judged on the law's
# extrapolation. The levels above the limit are neither.
proc model::level_parts {powers limit} {
    set parts {}
    set index 0
    set highest -1
    foreach power $powers {
        if {$power > $limit} {
            lappend parts above
        } else {
            lappend parts [expr {$index % 2 == 0 ? "fit" : "judged"}]
            if {$highest < 0 || $power > [lindex $powers $highest]} {
                set highest $index
            }
        }
        incr index
    }
    if {$highest >= 0} {
        lset parts $highest fit
    }
    set fitted [llength [lsearch -all -exact $parts fit]]
    if {$fitted < 4} {
        error "$fitted fitted levels at or below $limit dBm, too few for the compression law"
    }
    return $parts
}

# The values whose level has the given part.
proc model::pick {parts part values} {
    if {[llength $parts] != [llength $values]} {
        error "[llength $parts] parts against [llength $values] values"
    }
    lmap level_part $parts value $values {
        if {$level_part ne $part} {
            continue
        }
        set value
    }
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

# WORST

# Whether a value is a finite number: string is double takes NaN and Inf as well.
proc model::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value)}} magnitude]} {
        return 0
    }
    expr {$magnitude < Inf}
}

# The value of largest magnitude, with its sign; the first of equal magnitudes.
proc model::worst_signed {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    foreach value $values {
        if {![finite $value]} {
            error "'$value' is no number"
        }
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# The worst error of the named figures against the reference's, in % of the reference's magnitude.
proc model::worst_pct {candidate reference names} {
    set errors {}
    foreach name $names {
        foreach figures [list $candidate $reference] {
            if {![dict exists $figures $name]} {
                error "no $name to compare"
            }
        }
        set expected [dict get $reference $name]
        if {$expected == 0.0} {
            error "the reference's $name is 0, no base for a percentage"
        }
        lappend errors [expr {100.0 * ([dict get $candidate $name] - $expected) / abs($expected)}]
    }
    worst_signed $errors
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

proc model::detector_log_residual {amplitudes veds log_knee} {
    lindex [detector_residual $amplitudes $veds [expr {exp($log_knee)}]] 0
}

# VED_ZERO, VED_SLOPE and VED_KNEE. The knee is searched over 1 mV to 1 V on a log grid and then
# by Brent's method between the grid points either side of the best, with the line fitted exactly
# at each knee.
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
    set options {-relerror 1e-9 -maxiter 200}
    if {$best_index > 0 && $best_index < $steps} {
        lappend options -guess [expr {log(1e-3) + log(1000.0) * $best_index / $steps}] -fguess $best
    }
    set log_knee [lindex [math::optimize::min_bound_1d [list model::detector_log_residual $amplitudes $veds] \
        $low $high {*}$options] 0]
    set knee [expr {exp($log_knee)}]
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

# A deck from its template: every $NAME in capitals must be given. The control language's own
# variables are in lower case and stay.
proc model::fill {template values} {
    set pairs {}
    foreach name [lsort -decreasing [dict keys $values]] {
        lappend pairs "\$$name" [dict get $values $name]
    }
    set text [string map $pairs $template]
    if {[regexp {\$[A-Z][A-Z0-9_]*\M} $text left]} {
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
