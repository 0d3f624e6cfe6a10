package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model.tcl]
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

test line-flat-abscissa {a sweep that does not move fails} -body {
    model::fit_line {1 1 1} {1 2 3}
} -returnCodes error -result {the abscissa does not move}

test line-empty {an empty sweep fails} -body {
    model::fit_line {} {}
} -returnCodes error -match glob -result {0 points*}

# COMPRESSION LAW

proc rapp_data {gain_db out_sat sharpness rfins} {
    lmap rfin $rfins {expr {20 * log10([model::rapp $rfin $gain_db $out_sat $sharpness] / $rfin)}}
}

test rapp-odd {the law is odd} -body {
    near [model::rapp -0.1 16.0 1.0 1.5] [expr {-[model::rapp 0.1 16.0 1.0 1.5]}] 1e-15
} -result 1

test rapp-limit {far above the knee the output stands at OUT_SAT} -body {
    list [near [model::rapp 100.0 16.0 1.2 2.0] 1.2 1e-6] [near [model::rapp 1e-6 20.0 1.2 2.0] 1e-5 1e-12]
} -result {1 1}

test rapp-fit-known {the fit recovers the law's own parameters} -body {
    set rfins {0.008 0.015 0.027 0.038 0.054 0.075 0.10 0.136 0.184}
    lassign [model::fit_rapp $rfins [rapp_data 16.6 1.34 1.45 $rfins]] gain_db out_sat sharpness
    list [near $gain_db 16.6 1e-3] [near $out_sat 1.34 0.005] [near $sharpness 1.45 0.01]
} -result {1 1 1}

test rapp-fit-soft {a soft law, in shuffled order} -body {
    set rfins {0.2 0.01 0.12 0.02 0.3 0.05 0.08}
    lassign [model::fit_rapp $rfins [rapp_data 12.0 0.6 0.8 $rfins]] gain_db out_sat sharpness
    list [near $gain_db 12.0 1e-3] [near $out_sat 0.6 0.005] [near $sharpness 0.8 0.01]
} -result {1 1 1}

test rapp-fit-held {with the exponent held at 1 the fit recovers gain and limit, and the intercept sits at sqrt(2) OUT_SAT / G} -body {
    set rfins {0.009 0.016 0.028 0.04 0.056 0.079 0.11 0.16 0.22}
    lassign [model::fit_rapp $rfins [rapp_data 17.7 2.3 1.0 $rfins] 1.0] gain_db out_sat sharpness
    set gain [expr {10 ** ($gain_db / 20.0)}]
    list [near $gain_db 17.7 1e-4] [near $out_sat 2.3 1e-4] $sharpness [near [expr {sqrt(2) * $out_sat / $gain}] [expr {sqrt(2) * 2.3 / 10 ** (17.7 / 20.0)}] 1e-4]
} -result {1 1 1.0 1}

test rapp-fit-few {three levels are too few} -body {
    model::fit_rapp {0.01 0.1 0.2} {16 15 14}
} -returnCodes error -match glob -result {*too few*}

test rapp-fit-empty {an empty sweep fails} -body {
    model::fit_rapp {} {}
} -returnCodes error -match glob -result {*too few*}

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

# TWO TONES

proc envelope {amplitude count law} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {2.0 * $amplitude * cos(2.0 * acos(-1) * $index / $count)}]
        lappend samples [apply $law $x]
    }
    return $samples
}

test dft-bins {each bin reads its own component} -body {
    set samples {}
    for {set index 0} {$index < 64} {incr index} {
        set angle [expr {2.0 * acos(-1) * $index / 64}]
        lappend samples [expr {0.1 + 0.3 * cos($angle) + 0.2 * sin(2 * $angle) + 0.05 * cos(3 * $angle + 0.7)}]
    }
    lmap bin {1 2 3 4} {format %.9f [model::dft_amplitude $samples $bin]}
} -result {0.300000000 0.200000000 0.050000000 0.000000000}

test dft-short {too few samples for bin 3 fail} -body {
    model::dft_amplitude {1 2 3 4 5 6 7} 3
} -returnCodes error -match glob -result {*too few*}

# y = G x + k x^3 on the envelope 2A cos: fundamental G A + 3 k A^3 and product |k| A^3 per tone
test two-tone-cubic {per-tone fundamental and product of a known cubic} -body {
    set amplitude 0.01
    lassign [model::two_tone [envelope $amplitude 64 {x {expr {6.0 * $x - 20.0 * $x ** 3}}}]] fundamental product
    list [near $fundamental [expr {6.0 * $amplitude - 60.0 * $amplitude ** 3}] 1e-12] \
        [near $product [expr {20.0 * $amplitude ** 3}] 1e-12]
} -result {1 1}

test iip3-cubic {the intercept of a known cubic, in source dBm} -body {
    set h_source 1.35
    set amplitude 0.001
    set input_dbm [model::source_dbm [expr {$amplitude / $h_source}]]
    lassign [model::two_tone [envelope $amplitude 64 {x {expr {6.0 * $x - 20.0 * $x ** 3}}}]] fundamental product
    set expected [model::source_dbm [expr {sqrt(6.0 / 20.0) / $h_source}]]
    list [near [model::intercept_dbm $input_dbm $fundamental $product] $expected 0.01] [near $expected -3.857 0.001]
} -result {1 1}

test iip3-expansive {an expanding cubic has the same intercept} -body {
    set amplitude 0.001
    lassign [model::two_tone [envelope $amplitude 128 {x {expr {6.0 * $x + 20.0 * $x ** 3}}}]] fundamental product
    near [model::intercept_dbm [model::source_dbm $amplitude] $fundamental $product] [model::source_dbm [expr {sqrt(0.3)}]] 0.01
} -result 1

test iip3-linear {a linear law has no intercept} -body {
    lassign [model::two_tone [envelope 0.01 64 {x {expr {6.0 * $x}}}]] fundamental product
    model::intercept_dbm -30 $fundamental 0.0
} -returnCodes error -match glob -result {no intercept*}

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

test log-errors {a stopped transient voids the run, a clean log does not} -body {
    list [llength [model::log_errors "Note: ok\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n"]] \
        [llength [model::log_errors "Note: No compatibility mode selected!\nNo. of Data Rows : 3279\n"]]
} -result {1 0}

test fill-unset {a deck with a value left unset fails} -body {
    model::fill ".param a=\$SOURCE_EMF b=\$TONE_EMF\n" {SOURCE_EMF 0.02}
} -returnCodes error -result {the deck leaves $TONE_EMF unset}

test fill-set {every value is filled in} -body {
    model::fill ".include \$SIGNOFF_HEADER\n.param a=\$SOURCE_EMF\n" {SIGNOFF_HEADER /h.spice SOURCE_EMF 0.02}
} -result ".include /h.spice\n.param a=0.02\n"

# MODEL IN ICARUS

test icarus-sweep {the model's gain and envelope agree with the law in Tcl} -constraints iverilog -body {
    set folder $scratch/icarus
    file mkdir $folder
    set parameters [dict create H_SOURCE 1.35 H_TONE 0.13 GAIN_DB 16.6 OUT_SAT 1.34 SHARPNESS 1.45 \
        I_PER_IREF 52.6 I_OFFSET 7.8e-4 I_RF 0.011 VCS_SLOPE 66.6 VCS_OFFSET 0.002 TAU_CS_NS 79 \
        VED_ZERO 0.375 VED_SLOPE 0.49 VED_KNEE 0.17 TAU_ED_NS 23]
    model::write_parameters $folder $parameters
    lassign [model::run_model $folder {-40 -15} 0.003] gains envelope
    set expected [lmap power {-40 -15} {
        set rfin [expr {1.35 * [model::source_emf $power]}]
        expr {20 * log10([model::rapp $rfin 16.6 1.34 1.45] / $rfin)}
    }]
    lassign [model::two_tone $envelope] fundamental
    list [near [lindex $gains 0] [lindex $expected 0] 1e-6] [near [lindex $gains 1] [lindex $expected 1] 1e-6] \
        [near $fundamental [model::rapp 0.003 16.6 1.34 1.45] 1e-5] [llength [split [string trim [runs::read_file $folder/params.txt]] \n]]
} -result {1 1 1 15}

file delete -force $scratch
file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
