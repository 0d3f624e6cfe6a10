package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
tcltest::testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc write_table {path names rows} {
    set text " [join $names {  }]\n"
    foreach row $rows {
        append text " [join [lmap value $row {format %.12e $value}] {  }]\n"
    }
    write_file $path $text
}

set scratch [file join [tcltest::temporaryDirectory] model-[pid]]
file mkdir $scratch

# SOURCE POWER

test emf-known {-30 dBm from 50 ohm is 20 mV of EMF peak} -body {
    list [near [model::source_emf -30] 0.02 1e-12] [near [model::source_dbm 0.02] -30.0 1e-9]
} -result {1 1}

test emf-none {no power for a zero EMF} -body {
    model::source_dbm 0.0
} -returnCodes error -match glob -result {no source power*}

# LINE

test line-known {slope and intercept of a known line} -body {
    lassign [model::fit_line {1 2 3 4} {2.5 4.5 6.5 8.5}] slope intercept
    list [near $slope 2.0 1e-12] [near $intercept 0.5 1e-12]
} -result {1 1}

test line-falling {a falling line keeps its sign} -body {
    lassign [model::fit_line {0.1 0.3 0.2 0.4} {0.7 0.1 0.4 -0.2}] slope intercept
    list [near $slope -3.0 1e-12] [near $intercept 1.0 1e-12]
} -result {1 1}

test line-flat-ordinate {a flat ordinate gives a flat line} -body {
    model::fit_line {1 2 3} {0.4 0.4 0.4}
} -result {0.0 0.4}

test line-flat-abscissa {a sweep that does not move fails} -body {
    model::fit_line {1 1 1} {1 2 3}
} -returnCodes error -result {the abscissa does not move}

test line-two {two points are too few} -body {
    model::fit_line {1 2} {1 2}
} -returnCodes error -match glob -result {2 points*}

test line-empty {an empty sweep fails} -body {
    model::fit_line {} {}
} -returnCodes error -match glob -result {0 points*}

test line-garbled {a value that is no number fails} -body {
    model::fit_line {1 2 3} {1 x 3}
} -returnCodes error -result {'x' is no number}

# SEARCH

proc bowl {x y} {
    expr {($x - 1.5) ** 2 + 10.0 * ($y + 2.0) ** 2 + 0.25}
}

test minimize-known {the floor of a known bowl} -body {
    lassign [model::minimize bowl {0.0 0.0} {0.5 0.5}] x y
    list [near $x 1.5 1e-4] [near $y -2.0 1e-4]
} -result {1 1}

proc slope {x} {
    expr {-$x}
}

test minimize-no-floor {a slope with no floor fails} -body {
    model::minimize slope {0.0} {1.0}
} -returnCodes error -match glob -result *

# COMPRESSION LAW

proc rapp_data {gain_db out_sat sharpness rfins} {
    lmap rfin $rfins {expr {20 * log10([model::rapp $rfin $gain_db $out_sat $sharpness] / $rfin)}}
}

test rapp-odd {the law is odd} -body {
    near [model::rapp -0.1 16.0 1.0 1.5] [expr {-[model::rapp 0.1 16.0 1.0 1.5]}] 1e-15
} -result 1

test rapp-limit {far above the knee the output stands at OUT_SAT, far below it follows the gain} -body {
    list [near [model::rapp 100.0 16.0 1.2 2.0] 1.2 1e-6] [near [model::rapp 1e-6 20.0 1.2 2.0] 1e-5 1e-12] \
        [near [model::rapp 1e3 20.0 1.0 50.0] 1.0 1e-9]
} -result {1 1 1}

test rapp-knee {at the knee the output is 2^(-1/2p) of the linear one} -body {
    near [model::rapp 0.1 20.0 1.0 2.0] [expr {2.0 ** -0.25}] 1e-12
} -result 1

test rapp-fit-known {the fit recovers the law's own parameters below the bound} -body {
    set rfins {0.008 0.015 0.027 0.038 0.054 0.075 0.10 0.136 0.184}
    lassign [model::fit_rapp $rfins [rapp_data 16.6 0.95 2.2 $rfins] 1.09] gain_db out_sat sharpness
    list [near $gain_db 16.6 1e-3] [near $out_sat 0.95 0.005] [near $sharpness 2.2 0.02]
} -result {1 1 1}

test rapp-fit-soft {a soft law, in shuffled order} -body {
    set rfins {0.2 0.01 0.12 0.02 0.3 0.05 0.08}
    lassign [model::fit_rapp $rfins [rapp_data 12.0 0.6 0.8 $rfins] 1.2] gain_db out_sat sharpness
    list [near $gain_db 12.0 1e-3] [near $out_sat 0.6 0.005] [near $sharpness 0.8 0.01]
} -result {1 1 1}

test rapp-fit-bound {a law whose limit lies above the bound is fitted with the limit at the bound} -body {
    set rfins {0.009 0.016 0.028 0.04 0.056 0.079 0.11 0.15}
    lassign [model::fit_rapp $rfins [rapp_data 16.8 2.0 1.2 $rfins] 1.1] gain_db out_sat sharpness
    list [expr {$out_sat <= 1.1}] [expr {$out_sat > 1.09}] [expr {$sharpness > 1.2}]
} -result {1 1 1}

test rapp-fit-few {three levels are too few} -body {
    model::fit_rapp {0.01 0.1 0.2} {16 15 14} 1.1
} -returnCodes error -match glob -result {*too few*}

test rapp-fit-empty {an empty sweep fails} -body {
    model::fit_rapp {} {} 1.1
} -returnCodes error -match glob -result {*too few*}

test rapp-fit-no-bound {a bound of zero fails} -body {
    model::fit_rapp {0.01 0.02 0.05 0.1} {16 16 15.9 15.5} 0.0
} -returnCodes error -result {an output limit of 0.0 V}

test amplify-lag {the amplitude is the Rapp law's, lagged by AM_PM times RFIN squared} -body {
    lassign [model::amplify 0.1 16.0 1.0 2.0 12.0] real imaginary
    list [near [expr {hypot($real, $imaginary)}] [model::rapp 0.1 16.0 1.0 2.0] 1e-12] \
        [near [expr {atan2(-$imaginary, $real)}] 0.12 1e-12]
} -result {1 1}

test amplify-odd {a negative envelope turns the output over, lag and all} -body {
    lassign [model::amplify -0.1 16.0 1.0 2.0 12.0] real imaginary
    lassign [model::amplify 0.1 16.0 1.0 2.0 12.0] positive_real positive_imaginary
    list [near $real [expr {-$positive_real}] 1e-15] [near $imaginary [expr {-$positive_imaginary}] 1e-15]
} -result {1 1}

# COMPRESSION POINT

test p1db-between {the point between two levels} -body {
    near [model::input_p1db {-40 -30 -25 -20 -15 -10} {20.0 20.1 19.8 19.2 18.6 17.5}] [expr {-20 + 5 * 0.2 / 0.6}] 1e-9
} -result 1

test p1db-on-level {a level exactly 1 dB down is the point} -body {
    model::input_p1db {-40 -30 -20 -10} {20.0 19.5 19.0 17.0}
} -result -20.0

test p1db-first {the first fall counts, not a later one} -body {
    near [model::input_p1db {-40 -30 -20 -10 0} {20.0 18.0 20.0 16.0 14.0}] [expr {-40 + 10 * 1.0 / 2.0}] 1e-9
} -result 1

test p1db-never {a sweep that never compresses fails} -body {
    model::input_p1db {-40 -30 -20 -10} {20.0 19.8 19.5 19.1}
} -returnCodes error -match glob -result {the gain never falls*}

test p1db-empty {an empty sweep fails} -body {
    model::input_p1db {} {}
} -returnCodes error -match glob -result {*too few*}

test p1db-order {levels that do not rise fail} -body {
    model::input_p1db {-40 -20 -30 -10} {20.0 19.5 19.0 17.0}
} -returnCodes error -match glob -result {the levels do not rise*}

# WORST ERROR

test worst-ends {the worst below the limit, from either side} -body {
    set powers {-40 -30 -20 -10}
    set reference {16.0 16.0 16.0 16.0}
    set candidate {16.1 15.7 16.2 14.0}
    list [model::worst_error $powers $reference $candidate -15] [model::worst_error $powers $candidate $reference -15]
} -match glob -result {0.300000000000* 0.300000000000*}

test worst-order {the worst first and the worst last read alike} -body {
    set first [model::worst_error {-40 -30 -20} {1.0 1.0 1.0} {1.4 1.1 0.8} -20]
    set last [model::worst_error {-40 -30 -20} {1.0 1.0 1.0} {0.8 1.1 1.4} -20]
    list [near $first 0.4 1e-12] [near $last 0.4 1e-12]
} -result {1 1}

test worst-none {a limit below every level fails} -body {
    model::worst_error {-40 -30} {1 1} {1 1} -50
} -returnCodes error -match glob -result {no level at or below*}

test worst-ragged {lists of unequal length fail} -body {
    model::worst_error {-40 -30} {1 1} {1} -30
} -returnCodes error -match glob -result {*levels against*}

# FITTED AND JUDGED LEVELS

set nine {-40 -35 -30 -27 -24 -21 -18 -15 -12}

test parts-known {alternate levels from the first are fitted, those between judged, none above the limit} -body {
    model::level_parts $nine -16.2
} -result {fit judged fit judged fit judged fit above above}

test parts-on-limit {a level on the limit counts, and the highest level in range is fitted} -body {
    list [model::level_parts $nine -15] [model::level_parts $nine -12]
} -result {{fit judged fit judged fit judged fit fit above} {fit judged fit judged fit judged fit judged fit}}

test parts-top-fitted {with an even count in range the two highest are both fitted, so no level is judged above the fit} -body {
    model::level_parts $nine -20
} -result {fit judged fit judged fit fit above above above}

test parts-unordered {the highest level is found by power, not by place} -body {
    model::level_parts {-15 -40 -35 -30 -27 -24 -21 -18} -15
} -result {fit judged fit judged fit judged fit judged}

test parts-few {three fitted levels below the limit are too few for the law} -body {
    model::level_parts $nine -26
} -returnCodes error -result {3 fitted levels at or below -26 dBm, too few for the compression law}

test parts-none {a limit below every level fails} -body {
    model::level_parts $nine -50
} -returnCodes error -match glob -result {0 fitted levels*}

test pick-known {the values of one part, in order} -body {
    set parts {fit judged fit judged fit above}
    list [model::pick $parts fit {1 2 3 4 5 6}] [model::pick $parts judged {1 2 3 4 5 6}] [model::pick $parts none {1 2 3 4 5 6}]
} -result {{1 3 5} {2 4} {}}

test pick-ragged {parts and values of unequal length fail} -body {
    model::pick {fit judged} fit {1 2 3}
} -returnCodes error -result {2 parts against 3 values}

# WORST SIGNED

test signed-known {the largest magnitude keeps its sign, in either order} -body {
    list [model::worst_signed {0.2 -0.5 0.3}] [model::worst_signed {0.3 -0.5 0.2}] \
        [model::worst_signed {-0.2 0.5 -0.3}] [model::worst_signed {-0.3 0.5 -0.2}]
} -result {-0.5 -0.5 0.5 0.5}

test signed-ends {the worst first or last} -body {
    list [model::worst_signed {-0.9 0.1 0.4}] [model::worst_signed {0.1 0.4 -0.9}]
} -result {-0.9 -0.9}

test signed-empty {no value fails} -body {
    model::worst_signed {}
} -returnCodes error -result {no value to take the worst of}

test signed-garbled {a value that is no number fails} -body {
    list [catch {model::worst_signed {0.1 nan? 0.2}} first] $first [catch {model::worst_signed {0.1 nan 0.2}} second] $second
} -result {1 {'nan?' is no number} 1 {'nan' is no number}}

test finite-known {NaN and Inf are no finite numbers} -body {
    lmap value {0.25 -1e-300 nan -nan Inf -inf 1e400 x {}} {model::finite $value}
} -result {1 1 0 0 0 0 0 0 0}

test pct-known {the worst error in % of the reference, with its sign} -body {
    set reference {tone_rise_mv 20.0 vcs_off_v 0.400 vcs_on_v 0.410}
    set high {tone_rise_mv 22.0 vcs_off_v 0.404 vcs_on_v 0.410}
    set low {tone_rise_mv 19.0 vcs_off_v 0.360 vcs_on_v 0.410}
    list [near [model::worst_pct $high $reference {tone_rise_mv vcs_off_v vcs_on_v}] 10.0 1e-9] \
        [near [model::worst_pct $low $reference {tone_rise_mv vcs_off_v vcs_on_v}] -10.0 1e-9]
} -result {1 1}

test pct-order {the worst read alike in either order of the names} -body {
    set reference {a 0.5 b 20.0}
    set candidate {a 0.6 b 19.0}
    list [near [model::worst_pct $candidate $reference {a b}] 20.0 1e-9] [near [model::worst_pct $candidate $reference {b a}] 20.0 1e-9]
} -result {1 1}

test pct-negative-reference {a negative reference gives the sign of the candidate's offset} -body {
    near [model::worst_pct {a -0.3} {a -0.2} {a}] -50.0 1e-9
} -result 1

test pct-zero {a reference of zero fails} -body {
    model::worst_pct {a 0.1} {a 0.0} {a}
} -returnCodes error -result {the reference's a is 0, no base for a percentage}

test pct-missing {a figure missing on either side fails} -body {
    list [catch {model::worst_pct {a 0.1} {a 0.1 b 0.2} {a b}} first] $first \
        [catch {model::worst_pct {a 0.1 b 0.2} {b 0.2} {a b}} second] $second
} -result {1 {no b to compare} 1 {no a to compare}}

# TWO TONES

# The envelope 2A cos through a law given as a lambda of x that returns {in-phase quadrature}.
proc beat {amplitude count law} {
    set in_phase {}
    set quadrature {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {2.0 * $amplitude * cos(2.0 * acos(-1) * $index / $count)}]
        lassign [apply $law $x] real imaginary
        lappend in_phase $real
        lappend quadrature $imaginary
    }
    list $in_phase $quadrature
}

test line-bins {each bin reads its own component, in phase or in quadrature} -body {
    set in_phase {}
    set quadrature {}
    for {set index 0} {$index < 64} {incr index} {
        set angle [expr {2.0 * acos(-1) * $index / 64}]
        lappend in_phase [expr {0.1 + 0.6 * cos($angle) + 0.1 * cos(3 * $angle + 0.7)}]
        lappend quadrature [expr {0.4 * sin(2 * $angle)}]
    }
    lmap bin {1 2 3 4} {format %.9f [model::envelope_line $in_phase $quadrature $bin]}
} -result {0.300000000 0.200000000 0.050000000 0.000000000}

test line-short {too few samples for bin 3 fail} -body {
    model::envelope_line {1 2 3 4 5 6 7} {0 0 0 0 0 0 0} 3
} -returnCodes error -match glob -result {*too few*}

test line-ragged {in-phase and quadrature samples of unequal count fail} -body {
    model::envelope_line {1 2 3 4 5 6 7 8} {0 0 0} 1
} -returnCodes error -match glob -result {8 in-phase samples against 3*}

# y = G x + k x^3 on the envelope 2A cos: fundamental G A + 3 k A^3 and product |k| A^3 per tone
test two-tone-cubic {per-tone fundamental and product of a known cubic} -body {
    set amplitude 0.01
    lassign [model::two_tone {*}[beat $amplitude 64 {x {list [expr {6.0 * $x - 20.0 * $x ** 3}] 0.0}}]] fundamental product
    list [near $fundamental [expr {6.0 * $amplitude - 60.0 * $amplitude ** 3}] 1e-12] \
        [near $product [expr {20.0 * $amplitude ** 3}] 1e-12]
} -result {1 1}

# y = G x - j k G x^3: fundamental |G A - 3 j k G A^3| and product k G A^3 per tone
test two-tone-quadrature {a cubic in quadrature gives its product as an in-phase one would} -body {
    set amplitude 0.02
    lassign [model::two_tone {*}[beat $amplitude 64 {x {list [expr {6.0 * $x}] [expr {-6.0 * 12.0 * $x ** 3}]}}]] fundamental product
    list [near $fundamental [expr {hypot(6.0 * $amplitude, 3.0 * 12.0 * 6.0 * $amplitude ** 3)}] 1e-12] \
        [near $product [expr {12.0 * 6.0 * $amplitude ** 3}] 1e-12]
} -result {1 1}

test iip3-cubic {the intercept of a known cubic, in source dBm} -body {
    set h_source 1.35
    set amplitude 0.001
    set input_dbm [model::source_dbm [expr {$amplitude / $h_source}]]
    lassign [model::two_tone {*}[beat $amplitude 64 {x {list [expr {6.0 * $x - 20.0 * $x ** 3}] 0.0}}]] fundamental product
    set expected [model::source_dbm [expr {sqrt(6.0 / 20.0) / $h_source}]]
    list [near [model::intercept_dbm $input_dbm $fundamental $product] $expected 0.01] [near $expected -3.857 0.001]
} -result {1 1}

test iip3-expansive {an expanding cubic has the same intercept} -body {
    set amplitude 0.001
    lassign [model::two_tone {*}[beat $amplitude 128 {x {list [expr {6.0 * $x + 20.0 * $x ** 3}] 0.0}}]] fundamental product
    near [model::intercept_dbm [model::source_dbm $amplitude] $fundamental $product] [model::source_dbm [expr {sqrt(0.3)}]] 0.01
} -result 1

test iip3-linear {a linear law has no intercept} -body {
    lassign [model::two_tone {*}[beat 0.01 64 {x {list [expr {6.0 * $x}] 0.0}}]] fundamental product
    model::intercept_dbm -30 $fundamental 0.0
} -returnCodes error -match glob -result {no intercept*}

proc law_ratio_db {amplitude am_pm} {
    lassign [model::two_tone {*}[model::envelope $amplitude 256 16.8 1.09 2.2 $am_pm]] fundamental product
    expr {20.0 * log10($fundamental / $product)}
}

test am-pm-known {the fit finds the AM_PM that gave a law its two-tone} -body {
    near [model::fit_am_pm 0.046 256 16.8 1.09 2.2 [law_ratio_db 0.046 12.0]] 12.0 1e-4
} -result 1

test am-pm-more {a stronger product asks for more lag} -body {
    set weak [model::fit_am_pm 0.046 256 16.8 1.09 2.2 32.0]
    set strong [model::fit_am_pm 0.046 256 16.8 1.09 2.2 29.0]
    list [expr {$strong > $weak}] [near [law_ratio_db 0.046 $weak] 32.0 1e-4] [near [law_ratio_db 0.046 $strong] 29.0 1e-4]
} -result {1 1 1}

test am-pm-none {a product weaker than the amplitude law's own leaves AM_PM at 0} -body {
    near [model::fit_am_pm 0.046 256 16.8 1.09 2.2 [expr {[law_ratio_db 0.046 0.0] + 6.0}]] 0.0 1e-6
} -result 1

test am-pm-beyond {a product that needs more than a quarter turn fails} -body {
    model::fit_am_pm 0.046 256 16.8 1.09 2.2 3.0
} -returnCodes error -match glob -result {*quarter turn*}

test am-pm-no-tone {a zero tone amplitude fails} -body {
    model::fit_am_pm 0.0 256 16.8 1.09 2.2 30.0
} -returnCodes error -result {a tone amplitude of 0.0 V}

# TRANSISTOR TWO-TONE

# RFOUT with two tones at 2.43 and 2.45 GHz and products at 2.41 and 2.47 GHz, from 115 to 315 ns
# at 20 ps. The products may change halfway through.
proc write_pair_run {path tones products {late_products ""}} {
    if {$late_products eq ""} {
        set late_products $products
    }
    lassign $tones low high
    set rows {}
    for {set k 5750} {$k <= 15750} {incr k} {
        set t [expr {$k * 20e-12}]
        lassign [expr {$t < 215e-9 ? $products : $late_products}] lower upper
        set value [expr {1.09 + $low * sin(2 * acos(-1) * 2.43e9 * $t) + $high * cos(2 * acos(-1) * 2.45e9 * $t + 0.3) \
            + $lower * sin(2 * acos(-1) * 2.41e9 * $t + 1.1) + $upper * cos(2 * acos(-1) * 2.47e9 * $t)}]
        lappend rows [list $t $value]
    }
    write_table $path {time v(rfout)} $rows
}

test pair-lines {the four lines of a synthetic two-tone} -body {
    write_pair_run $scratch/pair.dat {0.3 0.29} {0.009 0.0087}
    lmap line [model::tone_lines [measure::read_table $scratch/pair.dat] 115e-9 315e-9] {format %.5f $line}
} -result {0.00900 0.30000 0.29000 0.00870}

# 31 dB between tone and product at -25 dBm per tone puts the intercept at -9.5 dBm.
test pair-intercept {the intercept of a known two-tone} -body {
    set product [expr {0.3 / 10 ** (31.0 / 20.0)}]
    write_pair_run $scratch/pair.dat {0.3 0.3} [list $product $product]
    near [model::tone_intercept_dbm -25.0 [model::tone_lines [measure::read_table $scratch/pair.dat] 115e-9 315e-9]] -9.5 1e-3
} -result 1

test pair-double {a product twice as large lowers the intercept by 3 dB} -body {
    set product [expr {2.0 * 0.3 / 10 ** (31.0 / 20.0)}]
    write_pair_run $scratch/pair.dat {0.3 0.3} [list $product $product]
    near [model::tone_intercept_dbm -25.0 [model::tone_lines [measure::read_table $scratch/pair.dat] 115e-9 315e-9]] -12.51 0.01
} -result 1

test pair-worst-side {the worse side counts, whichever it is} -body {
    set lower [model::tone_intercept_dbm -25.0 {0.02 0.3 0.3 0.01}]
    set upper [model::tone_intercept_dbm -25.0 {0.01 0.3 0.3 0.02}]
    set expected [expr {-25.0 + 10.0 * log10(0.3 / 0.02)}]
    list [near $lower $expected 1e-12] [near $upper $expected 1e-12]
} -result {1 1}

test pair-worst-tone {a weaker tone counts against its own product} -body {
    list [near [model::tone_intercept_dbm -25.0 {0.01 0.15 0.3 0.01}] [expr {-25.0 + 10.0 * log10(15.0)}] 1e-12] \
        [near [model::tone_intercept_dbm -25.0 {0.01 0.3 0.15 0.01}] [expr {-25.0 + 10.0 * log10(15.0)}] 1e-12]
} -result {1 1}

test pair-three-lines {three lines are not a two-tone} -body {
    model::tone_intercept_dbm -25.0 {0.01 0.3 0.3}
} -returnCodes error -match glob -result {3 lines*}

test pair-no-product {a missing product gives no intercept} -body {
    model::tone_intercept_dbm -25.0 {0.0 0.3 0.3 0.01}
} -returnCodes error -match glob -result {no intercept*}

test pair-run {the bench's figure from a run folder} -body {
    file mkdir $scratch/pair
    set product [expr {0.3 / 10 ** (31.0 / 20.0)}]
    write_pair_run $scratch/pair/two_tone.tran.dat {0.3 0.3} [list $product $product]
    near [model::transistor_iip3 $scratch/pair] -9.5 1e-3
} -result 1

test pair-unsettled {products that still move within the window fail} -body {
    file mkdir $scratch/moving
    write_pair_run $scratch/moving/two_tone.tran.dat {0.3 0.3} {0.008 0.008} {0.01 0.01}
    model::transistor_iip3 $scratch/moving
} -returnCodes error -match glob -result {the two-tone has not settled*}

test pair-missing {a missing run fails} -body {
    model::transistor_iip3 $scratch/none
} -returnCodes error -match glob -result {no table *}

test pair-garbled {a bad line in the run fails} -body {
    file mkdir $scratch/garbled
    write_pair_run $scratch/garbled/two_tone.tran.dat {0.3 0.3} {0.009 0.009}
    set channel [open $scratch/garbled/two_tone.tran.dat a]
    puts $channel " 3.1502e-07 1.1e+00x"
    close $channel
    model::transistor_iip3 $scratch/garbled
} -returnCodes error -match glob -result {*is no number}

test pair-short {a run that stops before the window's end fails} -body {
    file mkdir $scratch/short_pair
    write_pair_run $scratch/short_pair/two_tone.tran.dat {0.3 0.3} {0.009 0.009}
    set channel [open $scratch/short_pair/two_tone.tran.dat]
    set lines [lrange [split [read $channel] "\n"] 0 9000]
    close $channel
    write_file $scratch/short_pair/two_tone.tran.dat [join $lines "\n"]
    model::transistor_iip3 $scratch/short_pair
} -returnCodes error -match glob -result {*does not cover*}

# DETECTOR AND SETTLING

test detector-fit {the detector law's parameters come back} -body {
    set amplitudes {0.0 0.2 0.05 0.1 0.15 0.3}
    set veds [lmap a $amplitudes {model::detector $a 0.375 0.49 0.17}]
    lassign [model::fit_detector $amplitudes $veds] zero slope knee
    list [near $zero 0.375 1e-5] [near $slope 0.49 1e-3] [near $knee 0.17 1e-3]
} -result {1 1 1}

proc lag {tau step start final} {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {$t <= $step ? $start : $final + ($start - $final) * exp(-($t - $step) / $tau)}]
    }
    list $times $values
}

test settling-rise {a rising lag of 20 ns} -body {
    lassign [lag 20e-9 50e-9 0.4 0.45] times values
    near [model::settling_time $times $values 50e-9 0.4 0.45] 20e-9 0.2e-9
} -result 1

test settling-fall {a falling lag of 80 ns} -body {
    lassign [lag 80e-9 50e-9 0.45 0.4] times values
    near [model::settling_time $times $values 50e-9 0.45 0.4] 80e-9 0.2e-9
} -result 1

test settling-never {a step that stops short fails} -body {
    lassign [lag 20e-9 50e-9 0.4 0.42] times values
    model::settling_time $times $values 50e-9 0.4 0.45
} -returnCodes error -match glob -result {*never reaches*}

# Vcs from the ADC's reset at 0 V, recovering with its own lag, then the load step at 400.5 ns.
proc write_isense_run {path recovery tau} {
    set rows {}
    for {set k 0} {$k <= 1400} {incr k} {
        set t [expr {$k * 1e-9}]
        set vcs [expr {0.4 * (1.0 - exp(-$t / $recovery))}]
        if {$t > 400.5e-9} {
            set vcs [expr {$vcs + 0.067 * (1.0 - exp(-($t - 400.5e-9) / $tau))}]
        }
        lappend rows [list $t $vcs]
    }
    write_table $path {time v(vcs)} $rows
}

test isense-tau {the lag of Vcs after the load step} -body {
    file mkdir $scratch/isense
    write_isense_run $scratch/isense/model_isense.tran.dat 40e-9 50e-9
    near [model::isense_tau_ns $scratch/isense] 50.0 0.5
} -result 1

test isense-unrecovered {Vcs still recovering from the ADC's reset at the step fails} -body {
    file mkdir $scratch/isense_slow
    write_isense_run $scratch/isense_slow/model_isense.tran.dat 200e-9 50e-9
    model::isense_tau_ns $scratch/isense_slow
} -returnCodes error -match glob -result {*ADC's reset*}

# RUN TABLES

proc write_level_run {path} {
    set w [expr {2 * acos(-1) * 2.44e9}]
    set rows {}
    for {set k 0} {$k <= 3278} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend rows [list $t [expr {0.6 + 0.01 * sin($w * $t)}] [expr {1.1 - 0.07 * sin($w * $t)}] 6.01e-3]
    }
    lappend rows [list 16.393443e-9 0.6 1.1 6.01e-3]
    write_table $path {time v(rfin) v(rfout) ils} $rows
}

test level-known {amplitudes and current of a level run} -body {
    write_level_run $scratch/level.dat
    lassign [model::level_figures [measure::read_table $scratch/level.dat] [expr {40 / 2.44e9}]] rfin rfout current
    list [near $rfin 0.01 1e-5] [near $rfout 0.07 1e-4] [near $current 6.01e-3 1e-9]
} -result {1 1 1}

test level-garbled {a bad line in a run fails} -body {
    write_file $scratch/bad.dat " time v(rfin) v(rfout) ils\n 0.0 0.6 1.1 6e-3\n 5e-12 0.6 #1.1 6e-3\n"
    model::level_figures [measure::read_table $scratch/bad.dat] 1e-11
} -returnCodes error -match glob -result {*is no number}

test level-missing {a missing run fails} -body {
    model::table $scratch/none model_level.tran.dat
} -returnCodes error -match glob -result {no table *}

test level-short {a run that stopped early fails} -body {
    write_level_run $scratch/short.dat
    set channel [open $scratch/short.dat]
    set lines [lrange [split [read $channel] "\n"] 0 2000]
    close $channel
    write_file $scratch/short.dat [join $lines "\n"]
    model::level_figures [measure::read_table $scratch/short.dat] [expr {40 / 2.44e9}]
} -returnCodes error -match glob -result {*does not cover*}

# TRANSIENT AGAINST AC

# One AC point at 2.44 GHz with RFOUT the given dB above RFIN, turned by a phase.
proc write_ac_point {path gain_db} {
    set magnitude [expr {0.3 * 10 ** ($gain_db / 20.0)}]
    write_table $path {frequency v(rfin) v(rfin) v(rfout) v(rfout)} \
        [list [list 2.44e9 0.3 0.0 [expr {$magnitude * cos(2.1)}] [expr {$magnitude * sin(2.1)}]]]
}

# The two-tone run from 0 at 20 ps: one tone with RFOUT five times RFIN up to 15 ns, then twice that.
proc write_small_signal_run {path} {
    set w [expr {2 * acos(-1) * 2.44e9}]
    set rows {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 20e-12}]
        set ratio [expr {$t <= 15e-9 ? 5.0 : 10.0}]
        lappend rows [list $t [expr {0.6 + 0.01 * sin($w * $t)}] [expr {1.1 + $ratio * 0.01 * sin($w * $t + 0.4)}]]
    }
    write_table $path {time v(rfin) v(rfout)} $rows
}

proc against_ac_runs {name level_db pair_db} {
    global scratch
    file mkdir $scratch/$name/level $scratch/$name/pair
    write_level_run $scratch/$name/level/model_level.tran.dat
    write_ac_point $scratch/$name/level/model_level.ac.dat $level_db
    write_small_signal_run $scratch/$name/pair/two_tone.tran.dat
    write_ac_point $scratch/$name/pair/two_tone.ac.dat $pair_db
    list $scratch/$name/level [expr {40 / 2.44e9}] $scratch/$name/pair
}

# The level run's gain is 20 log 7 = 16.902 dB, the two-tone's small-signal segment's 20 log 5 = 13.979 dB.
test against-ac-known {each transient gain less its own AC gain, and the worst with its sign} -body {
    set figures [model::gains_vs_ac {*}[against_ac_runs known 16.5 14.5] 0.3]
    list [near [dict get $figures level_gain_vs_ac_db] [expr {20 * log10(7) - 16.5}] 2e-3] \
        [near [dict get $figures two_tone_gain_vs_ac_db] [expr {20 * log10(5) - 14.5}] 2e-3] \
        [dict get $figures tone_gain_vs_ac_db] \
        [expr {[dict get $figures gain_vs_ac_db] == [dict get $figures two_tone_gain_vs_ac_db]}]
} -result {1 1 0.3 1}

test against-ac-worst {the worst is taken over all three, whichever it is} -body {
    set runs [against_ac_runs worst 17.3 14.0]
    list [format %.3f [dict get [model::gains_vs_ac {*}$runs 0.1] gain_vs_ac_db]] \
        [dict get [model::gains_vs_ac {*}$runs -0.9] gain_vs_ac_db] [dict get [model::gains_vs_ac {*}$runs 0.9] gain_vs_ac_db]
} -result {-0.398 -0.9 0.9}

test against-ac-missing {a run without its AC table fails} -body {
    set runs [against_ac_runs missing 16.5 14.5]
    file delete $scratch/missing/pair/two_tone.ac.dat
    model::gains_vs_ac {*}$runs 0.3
} -returnCodes error -match glob -result {no table */two_tone.ac.dat}

test against-ac-garbled {a garbled AC table fails} -body {
    set runs [against_ac_runs garbled 16.5 14.5]
    write_file $scratch/garbled/level/model_level.ac.dat " frequency v(rfin) v(rfin) v(rfout) v(rfout)\n 2.44e9 0.3 0.0 1.2 x\n"
    model::gains_vs_ac {*}$runs 0.3
} -returnCodes error -match glob -result {*'x' under v(rfout).im is no number}

test against-ac-no-point {an AC table without 2.44 GHz fails} -body {
    set runs [against_ac_runs off_tone 16.5 14.5]
    write_table $scratch/off_tone/pair/two_tone.ac.dat {frequency v(rfin) v(rfin) v(rfout) v(rfout)} {{2.4e9 0.3 0.0 1.2 0.0}}
    model::gains_vs_ac {*}$runs 0.3
} -returnCodes error -match glob -result {the sweep has no point at*}

test log-errors {a stopped transient voids the run, a clean log does not} -body {
    list [llength [model::log_errors "Note: ok\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n"]] \
        [llength [model::log_errors "Note: No compatibility mode selected!\nNo. of Data Rows : 3279\n"]]
} -result {1 0}

# SELF-TEST TONE

set tone_template {tone_step: title
.include spice/crestsense.sp
.include bench/board.sp
.param tone_peak=0.25
.param vswr=1 vswr_phase=0
.control
tran 20p 550n 0 20p
.endc
}

test tone-deck {the tone's peak, the board's point and the includes are set} -body {
    set text [model::tone_deck $tone_template 0.2971 2 135]
    list [regexp -line {^\.param tone_peak=0\.2971$} $text] [regexp -line {^\.param vswr=2 vswr_phase=135$} $text] \
        [regexp -line {^\.include \$ROOT/bench/board\.sp$} $text] [regexp -line {^\.include \$SIGNOFF_NETLIST$} $text] \
        [regexp -line {^set num_threads=1$} $text] [regexp -line {^\.include spice/} $text]
} -result {1 1 1 1 1 0}

test tone-deck-no-board {a deck whose board has no point on the circle fails} -body {
    model::tone_deck [string map {".param vswr=1 vswr_phase=0" ".param board_ohm=50"} $tone_template] 0.25 1 0
} -returnCodes error -match glob -result {the tone_step deck has no single line*vswr*}

test tone-deck-no-include {a deck that does not include the top fails} -body {
    model::tone_deck [string map {".include spice/crestsense.sp" ""} $tone_template] 0.25 1 0
} -returnCodes error -result {the tone_step deck has no line '.include spice/crestsense.sp'}

test tone-figures {the named figures of post's output} -body {
    model::tone_figures "settle_vcs_mv = 0.005\nnoise\nm2_margin_v = -0.0120\n" {settle_vcs_mv m2_margin_v}
} -result {settle_vcs_mv 0.005 m2_margin_v -0.0120}

test tone-figures-missing {a figure that post did not print fails} -body {
    model::tone_figures "settle_vcs_mv = 0.005\n" {settle_vcs_mv settle_ved_mv}
} -returnCodes error -result {tone_step printed no settle_ved_mv}

test tone-figures-garbled {a figure that is no number fails} -body {
    model::tone_figures "settle_vcs_mv = nan?\n" {settle_vcs_mv}
} -returnCodes error -result {'settle_vcs_mv = nan?' is no figure}

test tone-figures-twice {a figure printed twice fails} -body {
    model::tone_figures "tone_rise_mv = 20\ntone_rise_mv = 21\n" {tone_rise_mv}
} -returnCodes error -result {tone_rise_mv is printed twice}

test tone-figures-bench {the bench asks tone_step for its AC gain and Vcs as well} -body {
    set printed ""
    foreach name $model::tone_figures {
        append printed "$name = 0.1\n"
    }
    list [dict size [model::tone_figures $printed $model::tone_figures]] \
        [catch {model::tone_figures [string map {"gain_vs_ac_db = 0.1\n" ""} $printed] $model::tone_figures} message] $message
} -result {8 1 {tone_step printed no gain_vs_ac_db}}

test tone-least {the least of each margin, in either order of the runs} -body {
    set first {m2_margin_v 0.120 follower_margin_pct 8.0}
    set second {m2_margin_v -0.015 follower_margin_pct 30.0}
    list [model::least_margins [list $first $second]] [model::least_margins [list $second $first]]
} -result {{m2_margin_v -0.015 follower_margin_pct 8.0} {m2_margin_v -0.015 follower_margin_pct 8.0}}

test tone-least-one {one run gives its own margins} -body {
    model::least_margins {{settle_vcs_mv 0.1 m2_margin_v 0.031 follower_margin_pct 12.5}}
} -result {m2_margin_v 0.031 follower_margin_pct 12.5}

test tone-least-none {no worst-case run fails} -body {
    model::least_margins {}
} -returnCodes error -result {no worst-case tone run}

test fill-unset {a deck with a value left unset fails} -body {
    model::fill ".param a=\$SOURCE_EMF b=\$TONE_EMF\n" {SOURCE_EMF 0.02}
} -returnCodes error -result {the deck leaves $TONE_EMF unset}

test fill-control {the control language's own variables stay, a capital one left unset fails} -body {
    list [model::fill "if \$adc_settling\n.param a=\$SOURCE_EMF\n" {SOURCE_EMF 0.02}] \
        [catch {model::fill "if \$adc_settling\n.param a=\$SOURCE_EMF b=\$TONE_EMF2\n" {SOURCE_EMF 0.02}} message] $message
} -result [list "if \$adc_settling\n.param a=0.02\n" 1 {the deck leaves $TONE_EMF2 unset}]

test fill-set {every value is filled in} -body {
    model::fill ".include \$SIGNOFF_HEADER\n.param a=\$SOURCE_EMF\n" {SIGNOFF_HEADER /h.spice SOURCE_EMF 0.02}
} -result ".include /h.spice\n.param a=0.02\n"

# MODEL IN ICARUS

test icarus-sweep {the model's gain and envelope agree with the law in Tcl} -constraints iverilog -body {
    set folder $scratch/icarus
    file mkdir $folder
    set parameters [dict create H_SOURCE 1.31 H_TONE 0.082 GAIN_DB 16.8 OUT_SAT 1.09 SHARPNESS 2.2 AM_PM 12.0 \
        I_PER_IREF 8.77 I_OFFSET 7.8e-4 I_RF 0.0089 VCS_SLOPE 66.6 VCS_OFFSET 0.002 TAU_CS_NS 50 \
        VED_ZERO 0.375 VED_SLOPE 0.48 VED_KNEE 0.16 TAU_ED_NS 23]
    model::write_parameters $folder $parameters
    lassign [model::run_model $folder {-40 -15} 0.046 0.25] gains envelope
    set expected [lmap power {-40 -15} {
        set rfin [expr {1.31 * [model::source_emf $power]}]
        expr {20 * log10([model::rapp $rfin 16.8 1.09 2.2] / $rfin)}
    }]
    lassign [model::two_tone {*}$envelope] fundamental product
    lassign [model::two_tone {*}[model::envelope 0.046 256 16.8 1.09 2.2 12.0]] tcl_fundamental tcl_product
    list [near [lindex $gains 0] [lindex $expected 0] 1e-6] [near [lindex $gains 1] [lindex $expected 1] 1e-6] \
        [near $fundamental $tcl_fundamental 1e-9] [near $product $tcl_product 1e-9] \
        [llength [split [string trim [runs::read_file $folder/params.txt]] \n]]
} -result {1 1 1 1 16}

test icarus-tone {the model's tone step agrees with the laws in Tcl} -constraints iverilog -body {
    set folder $scratch/icarus_tone
    file mkdir $folder
    model::write_parameters $folder [dict create H_SOURCE 1.31 H_TONE 0.082 GAIN_DB 16.8 OUT_SAT 1.09 SHARPNESS 2.2 \
        AM_PM 12.0 I_PER_IREF 8.77 I_OFFSET 7.8e-4 I_RF 0.5 VCS_SLOPE 66.6 VCS_OFFSET 0.002 TAU_CS_NS 50 \
        VED_ZERO 0.375 VED_SLOPE 0.48 VED_KNEE 0.16 TAU_ED_NS 23]
    set step [lindex [model::run_model $folder {-40 -15} 0.046 0.25] 2]
    set rfin [expr {0.082 * 0.25}]
    set vcs_off [expr {66.6 * (8.77 * 600e-6 + 7.8e-4) + 0.002}]
    set vcs_on [expr {66.6 * (8.77 * 600e-6 + 7.8e-4 + 0.5 * $rfin * $rfin) + 0.002}]
    set rise [expr {1e3 * ([model::detector [model::rapp $rfin 16.8 1.09 2.2] 0.375 0.48 0.16] - 0.375)}]
    list [near [dict get $step vcs_off_v] $vcs_off 1e-8] [near [dict get $step vcs_on_v] $vcs_on 1e-8] \
        [near [dict get $step ved_off_v] 0.375 1e-8] [near [dict get $step tone_rise_mv] $rise 1e-5] [expr {$rise > 20.0}]
} -result {1 1 1 1 1}

test model-tone-known {the tone step's states and the rise of Ved} -body {
    write_file $scratch/model_tone.txt "tone_emf vcs ved\n0.000000000e+00 0.4044 0.3750\n2.500000000e-01 0.4047 0.4008\n"
    set step [model::model_tone $scratch/model_tone.txt 0.25]
    list [dict get $step vcs_off_v] [dict get $step vcs_on_v] [dict get $step ved_off_v] [near [dict get $step tone_rise_mv] 25.8 1e-9]
} -result {0.4044 0.4047 0.3750 1}

test model-tone-missing {a missing tone step fails} -body {
    model::model_tone $scratch/none/model_tone.txt 0.25
} -returnCodes error -match glob -result {no table *}

test model-tone-garbled {a garbled tone step fails} -body {
    write_file $scratch/model_tone.txt "tone_emf vcs ved\n0.0 0.4044 0.3750\n0.25 0.4047 0.40x\n"
    model::model_tone $scratch/model_tone.txt 0.25
} -returnCodes error -match glob -result {*'0.40x' under ved is no number}

test model-tone-nan {a state that is no finite number fails} -body {
    write_file $scratch/model_tone.txt "tone_emf vcs ved\n0.0 0.4044 0.3750\n0.25 -nan 0.4008\n"
    model::model_tone $scratch/model_tone.txt 0.25
} -returnCodes error -match glob -result {the model's tone step in * holds '-nan'}

test model-tone-short {a tone step without its tone-on state fails} -body {
    write_file $scratch/model_tone.txt "tone_emf vcs ved\n0.0 0.4044 0.3750\n"
    model::model_tone $scratch/model_tone.txt 0.25
} -returnCodes error -match glob -result {the model's tone step in * is not one from 0 to 0.25 V}

test model-tone-other {a tone step to another EMF fails} -body {
    write_file $scratch/model_tone.txt "tone_emf vcs ved\n0.0 0.4044 0.3750\n0.125 0.4047 0.3900\n"
    model::model_tone $scratch/model_tone.txt 0.25
} -returnCodes error -match glob -result {the model's tone step in * is not one from 0 to 0.25 V}

file delete -force $scratch
file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
