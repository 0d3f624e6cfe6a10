package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bist windows.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run {vcs_off vcs_on rise ved} {
    dict create vcs_off_v $vcs_off vcs_on_v $vcs_on tone_rise_mv $rise ved_off_v $ved
}

set corners [list tt [run 0.40 0.41 50 0.37] slow_hot [run 0.35 0.36 40 0.39]]
set tone [list low [run 0.40 0.405 40 0.37] high [run 0.40 0.40 60 0.37]]
set vswr [list half [run 0.40 0.41 45 0.372]]
set nominal [list tt [run 0.39 0.40 48 0.36]]
set mismatch [list one [run 0.37 0.38 44 0.36] two [run 0.42 0.43 50 0.365]]

# SPREAD

test spread-stacks {every shift at typical widens the corners' extremes} -body {
    set span [windows::spread $corners $tone $vswr $nominal $mismatch]
    list [near [dict get $span vcs_low] 0.33 1e-9] [near [dict get $span vcs_high] 0.465 1e-9] \
        [near [dict get $span rise_low_mv] [expr {40 * 0.8 * 0.9 * 44 / 48.0}] 1e-9] \
        [near [dict get $span ved_off_high] 0.397 1e-9]
} -result {1 1 1 1}

test spread-order {the corners' order does not move the spread} -body {
    set reversed [list slow_hot [dict get $corners slow_hot] tt [dict get $corners tt]]
    expr {[windows::spread $corners $tone $vswr $nominal $mismatch] eq [windows::spread $reversed $tone $vswr $nominal $mismatch]}
} -result 1

test spread-no-typical {corners without tt fail} -body {
    windows::spread [list slow_hot [dict get $corners slow_hot]] $tone $vswr $nominal $mismatch
} -returnCodes error -match glob -result {*tt*}

test spread-vswr-circle {the worst of eight phases widens the rise, whether it comes first or last} -body {
    set circle {}
    foreach phase {0 45 90 135 180 225 270 315} rise {39 42 60 70 65 50 44 40} {
        lappend circle tt_vswr_2.0_vswr_phase_$phase.0 [run 0.40 0.41 $rise 0.37]
    }
    set reversed {}
    foreach {name figures} [lreverse $circle] {
        lappend reversed $figures $name
    }
    set forward [windows::spread $corners $tone $circle $nominal $mismatch]
    set backward [windows::spread $corners $tone $reversed $nominal $mismatch]
    list [near [dict get $forward rise_low_mv] [expr {40 * 0.8 * 39 / 50.0 * 44 / 48.0}] 1e-9] \
        [near [dict get $forward rise_high_mv] [expr {50 * 1.2 * 70 / 50.0 * 50 / 48.0}] 1e-9] [expr {$forward eq $backward}]
} -result {1 1 1}

proc reverse_pairs {pairs} {
    set reversed {}
    foreach {value name} [lreverse $pairs] {
        lappend reversed $name $value
    }
    return $reversed
}

test rise-span-known {each end of an amplified rise scales by the worst ratio of each set} -body {
    set amplified {}
    foreach {name value} {tt 250.0 slow_hot 200.0} {
        lappend amplified $name [dict create amp_rise_codes $value]
    }
    set levels [list low [dict create amp_rise_codes 200.0] high [dict create amp_rise_codes 300.0]]
    set circle [list a [dict create amp_rise_codes 225.0] b [dict create amp_rise_codes 375.0]]
    set schematic [list tt [dict create amp_rise_codes 240.0]]
    set samples [list one [dict create amp_rise_codes 216.0] two [dict create amp_rise_codes 264.0]]
    set forward [windows::rise_span $amplified $levels $circle $schematic $samples amp_rise_codes]
    set backward [windows::rise_span [reverse_pairs $amplified] [reverse_pairs $levels] [reverse_pairs $circle] \
        $schematic [reverse_pairs $samples] amp_rise_codes]
    list [near [lindex $forward 0] [expr {200 * 0.8 * 0.9 * 0.9}] 1e-9] [near [lindex $forward 1] [expr {250 * 1.2 * 1.5 * 1.1}] 1e-9] \
        [expr {$forward eq $backward}]
} -result {1 1 1}

# RUN SETS

test run-sets-vswr {the board runs on the 2:1 circle at eight phases, 45 deg apart, at the nominal tone} -body {
    set sets [windows::run_sets {tt slow_hot}]
    list [windows::command [lindex $sets 2] 2] [lindex [windows::command [lindex $sets 1] ""] 7]
} -result {{signoff sim signoff/crestsense.toml tone_step --corner tt --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 -j 2 --out build/windows/vswr} tone_peak=0.2104,0.2971}

# CODES

test code-span {0.4 V reads 403 to 417 with 1 % full-scale error, 2 LSB INL and rounding} -body {
    windows::code_span 0.4
} -result {403 417}

test code-span-clipped {the span stays inside 0 to 1023} -body {
    list [windows::code_span 0.0] [windows::code_span 1.0]
} -result {{0 3} {1011 1023}}

test codes-known {a 30 mV rise gives a threshold of 25 codes, the INL twice and one step of rounding} -body {
    set codes [windows::codes [dict create vcs_low 0.4 vcs_high 0.4 rise_low_mv 30.0 ved_off_high 0.4]]
    list [dict get $codes VCS_LO_RESET] [dict get $codes VCS_HI_RESET] [dict get $codes VED_RISE_MIN_RESET] \
        [dict get $codes VED_QUIET_MAX] [dict get $codes AGREE_CODES]
} -result {403 417 25 417 4}

test codes-no-rise {a rise inside the guard band fails} -body {
    windows::codes [dict create vcs_low 0.4 vcs_high 0.4 rise_low_mv 4.0 ved_off_high 0.4]
} -returnCodes error -match glob -result {*guard band}

test codes-negative-rise {a falling rise fails} -body {
    windows::codes [dict create vcs_low 0.4 vcs_high 0.4 rise_low_mv -3.0 ved_off_high 0.4]
} -returnCodes error -match glob -result {*no window can judge it}

# RUNS

test read-set-missing {a set without runs fails} -body {
    set windows::folder [file join [tcltest::temporaryDirectory] nowhere]
    windows::read_set corners
} -returnCodes error -match glob -result {no tone_step run*}

test read-set-figure-missing {a run without one of its figures fails} -body {
    set windows::folder [file join [exec mktemp -d] sets]
    set run [file join $windows::folder corners spec tone_step tt]
    file mkdir $run
    set channel [open [file join $run post.log] w]
    puts $channel "tone_rise_mv = 50.0\nvcs_off_v = 0.40\nvcs_on_v = 0.41"
    close $channel
    windows::read_set corners
} -returnCodes error -result {tt has no ved_off_v}

test read-set-amplified-missing {a run without an amplified rise fails} -body {
    set windows::folder [file join [exec mktemp -d] sets]
    set run [file join $windows::folder corners spec tone_step tt]
    file mkdir $run
    set channel [open [file join $run post.log] w]
    puts $channel "tone_rise_mv = 50.0\nvcs_off_v = 0.40\nvcs_on_v = 0.41\nved_off_v = 0.37\nref_amp_rise_codes = 300.0"
    puts $channel "pedestal_v = 0.15\nref_pedestal_v = 0.15"
    close $channel
    windows::read_set corners
} -returnCodes error -result {tt has no amp_rise_codes}

# MODEL PARAMETERS

proc write_parameters {corner text} {
    set run [file join $windows::folder model spec model $corner]
    file mkdir $run
    set channel [open [file join $run params.txt] w]
    puts $channel $text
    close $channel
}

test read-models-order {parameters are taken in the harness's order, whatever the file's} -body {
    set windows::folder [file join [exec mktemp -d] models]
    set text {}
    foreach name [lreverse $windows::model_names] {
        lappend text "$name [expr {[lsearch $windows::model_names $name] + 0.5}]"
    }
    write_parameters tt [join $text "\n"]
    windows::read_models tt
} -result {tt {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5 14.5 15.5 16.5 17.5 18.5 19.5}}

test read-models-missing {a corner without parameters, or with one missing, fails} -body {
    set windows::folder [file join [exec mktemp -d] models]
    write_parameters tt "GAIN_DB 17.0"
    list [catch {windows::read_models slow_hot} one] $one [catch {windows::read_models tt} two] $two
} -match glob -result {1 {no model parameters at slow_hot} 1 {*/tt/params.txt has no H_SOURCE}}

test read-models-garbled {a garbled line fails} -body {
    set windows::folder [file join [exec mktemp -d] models]
    write_parameters tt "GAIN_DB seventeen"
    windows::read_models tt
} -returnCodes error -match glob -result {*'GAIN_DB seventeen' is no parameter}

test write-cases {one macro line a corner, with its index and name} -body {
    set path [file join [exec mktemp -d] cases.svh]
    windows::write_cases $path [list tt [lrepeat 20 1.0] slow_hot [lrepeat 20 2.0]]
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [lindex $lines 2] [string range [lindex $lines 4] 0 29]
} -result {{`define BIST_CASE_COUNT 2} {`BIST_CASE(1, "slow_hot", 2.0,}}

tcltest::cleanupTests
