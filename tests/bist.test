package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rtl bist_tb.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set scratch [file join [tcltest::temporaryDirectory] bist-[pid]]
file mkdir $scratch

set known_log {case tt/healthy_adc_high: pass
case tt/overcurrent: pass
FAIL tt/overcurrent: overcurrent missing
FAIL tt/overcurrent: pass set
UNKNOWN tt/dead: busy after reset
case tt/dead: dead
failures = 2
reset_unknowns = 1
bist_tb: end of run
rtl/bist_tb.sv:600: $finish called at 48225000 (1ps)
}

# LOG

test log-known {counts and case lines from a known log} -body {
    set counts [bist_tb::read_log $known_log]
    list [dict get $counts failures] [dict get $counts reset_unknowns] [llength [dict get $counts lines]]
} -result {2 1 6}

test listed-split {FAIL lines of a listed case leave the count, those of others stay} -body {
    set counts [bist_tb::read_log $known_log]
    list [bist_tb::split_listed $counts {tt/overcurrent "known"}] [bist_tb::split_listed $counts {tt/dead "other"}]
} -result {{0 {{tt/overcurrent known}}} {2 {}}}

test log-cut-short {a log without the end line fails} -body {
    bist_tb::read_log [string map {"bist_tb: end of run\n" ""} $known_log]
} -returnCodes error -result {the bench did not reach its end line}

test log-empty {an empty log fails} -body {
    bist_tb::read_log ""
} -returnCodes error -result {the bench did not reach its end line}

test log-garbled-count {a count that is no number fails} -body {
    bist_tb::read_log [string map {"failures = 2" "failures = 2?"} $known_log]
} -returnCodes error -result {'failures = 2?' is no count}

test log-missing-count {a log without a count fails} -body {
    bist_tb::read_log [string map {"reset_unknowns = 1\n" ""} $known_log]
} -returnCodes error -result {the log has no reset_unknowns count}

test log-fail-lines {a count that disagrees with the FAIL lines fails} -body {
    bist_tb::read_log [string map {"failures = 2" "failures = 0"} $known_log]
} -returnCodes error -result {failures = 0 against 2 FAIL lines}

test log-no-case {a log without a case line fails} -body {
    bist_tb::read_log "failures = 0\nreset_unknowns = 0\nbist_tb: end of run\n"
} -returnCodes error -result {the log holds no case}

# RUNNER

# The runner is run as a command with stand-ins for iverilog and vvp first on the path.
proc run_runner {compile_status simulation {simulation_status 0}} {
    global scratch root env
    set bin [file join $scratch bin]
    file mkdir $bin
    write_file $scratch/simulation.log $simulation
    write_file $bin/iverilog "#!/bin/sh\nexit $compile_status\n"
    write_file $bin/vvp "#!/bin/sh\ncat '$scratch/simulation.log'\nexit $simulation_status\n"
    file attributes $bin/iverilog -permissions 0755
    file attributes $bin/vvp -permissions 0755

    set saved_path $env(PATH)
    set env(PATH) "$bin:$saved_path"
    set env(SIGNOFF_DIR) [file join $scratch run]
    set code [catch {exec [info nameofexecutable] [file join $root rtl bist_tb.tcl] \
        > $scratch/stdout.txt 2> $scratch/stderr.txt}]
    set env(PATH) $saved_path
    unset env(SIGNOFF_DIR)

    set figures [regexp -all -line {^(failures|reset_unknowns) = } [read_text $scratch/stdout.txt]]
    list $code $figures
}

test runner-known {a whole log gives both figure lines, last} -body {
    set result [run_runner 0 $known_log]
    lappend result {*}[lrange [split [string trim [read_text $scratch/stdout.txt]] "\n"] end-1 end]
} -result {0 2 {failures = 2} {reset_unknowns = 1}}

test runner-garbled {a garbled simulation output fails with no figure line} -body {
    run_runner 0 "case tt/dead: de\x01ad\nfailures = ?\n"
} -result {1 0}

test runner-missing {an empty simulation output fails with no figure line} -body {
    run_runner 0 ""
} -result {1 0}

test runner-cut-short {a log with both counts but no end line fails} -body {
    run_runner 0 [string map {"bist_tb: end of run\n" ""} $known_log]
} -result {1 0}

test runner-simulation {a simulator that exits with an error fails, whatever it printed} -body {
    run_runner 0 $known_log 1
} -result {1 0}

test runner-compile {a failed compilation fails with no figure line} -body {
    run_runner 1 $known_log
} -result {1 0}

file delete -force $scratch
file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
