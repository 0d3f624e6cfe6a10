package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]

# The coil's DC drop at 1 mA from tests/cases/coil_loss.sp, in ohm, with the given frequency setting.
proc coil_ohms {frequency} {
    set folder [file join [tcltest::temporaryDirectory] coil-[incr ::run_count]]
    file mkdir $folder
    set channel [open [file join $::root tests cases coil_loss.sp]]
    set deck [string map [list SPICE_DIR [file join $::root spice] FREQUENCY $frequency] [read $channel]]
    close $channel
    set channel [open [file join $folder coil_loss.sp] w]
    puts $channel $deck
    close $channel
    set output [exec ngspice -b [file join $folder coil_loss.sp] 2>@1]
    if {![regexp {v\(a\) = ([-0-9.eE+]+)} $output -> volts]} {
        error "ngspice printed no v(a): $output"
    }
    expr {$volts / 1e-3}
}

set run_count 0

test coil-default {the loss holds Q at 2.44 GHz unless told otherwise} -body {
    format %.3f [coil_ohms ""]
} -result 7.665

test coil-frequency {a coil for 5.8 GHz holds its Q there} -body {
    format %.3f [coil_ohms f=5.8e9]
} -result 18.221

test coil-garbled {a frequency that is no number stops ngspice} -body {
    coil_ohms f=fast
} -returnCodes error -match glob -result {*Undefined parameter \[fast\]*}

file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
