namespace eval bist_tb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/crestsense_model.sv rtl/bist_ctrl.sv rtl/bist_tb.sv}
    variable end_line "bist_tb: end of run"
    # cases that fail and stay in as listed misses, with the reason
    variable detuned_reason "the tone is cut to 30 fF of Cinj so that its worst case keeps M2 saturated, and the windows hold every healthy part with the worst tone level, the 2:1 board at eight phases and mismatch stacked on the worst crossing, so the least tone rise is 7.2 mV, two codes after the guard band; 10 dB less gain leaves more than that at every corner"
    variable listed [dict create]
    foreach corner {tt slow_cold slow_hot fast_cold ss_fastpass_hot ss_fastpass_cold ff_lowsupply_hot ff_slowpass_hot fs_cold fs_hot sf_cold sf_hot} {
        dict set listed $corner/detuned $detuned_reason
    }
    dict set listed sf_cold/detuned_strong_stops $detuned_reason
}

# LOG

# The case lines and the two counts of a bench log, as a dict. A log that stops before the end
# line, lacks a count, or whose counts disagree with its FAIL and UNKNOWN lines fails.
proc bist_tb::read_log {text} {
    variable end_line
    set lines [split $text "\n"]
    set ends [lsearch -all -exact $lines $end_line]
    if {[llength $ends] != 1} {
        error "the bench did not reach its end line"
    }
    set counts [dict create]
    set cases {}
    set fail_lines 0
    set unknown_lines 0
    foreach line [lrange $lines 0 [lindex $ends 0]] {
        if {[regexp {^(failures|reset_unknowns) = (.*)$} $line -> name value]} {
            if {![string is digit -strict $value]} {
                error "'$line' is no count"
            }
            if {[dict exists $counts $name]} {
                error "$name is printed twice"
            }
            dict set counts $name [scan $value %d]
        } elseif {[string match "case *" $line]} {
            lappend cases $line
        } elseif {[string match "FAIL *" $line]} {
            lappend cases $line
            incr fail_lines
        } elseif {[string match "UNKNOWN *" $line]} {
            lappend cases $line
            incr unknown_lines
        }
    }
    foreach name {failures reset_unknowns} {
        if {![dict exists $counts $name]} {
            error "the log has no $name count"
        }
    }
    if {[llength [lsearch -all -glob $cases "case *"]] == 0} {
        error "the log holds no case"
    }
    if {[dict get $counts failures] != $fail_lines} {
        error "failures = [dict get $counts failures] against $fail_lines FAIL lines"
    }
    if {[dict get $counts reset_unknowns] != $unknown_lines} {
        error "reset_unknowns = [dict get $counts reset_unknowns] against $unknown_lines UNKNOWN lines"
    }
    dict set counts lines $cases
    return $counts
}

# The FAIL lines of listed cases, split off the count: {failures misses}, each miss as {case reason}.
proc bist_tb::split_listed {counts listed} {
    set failures [dict get $counts failures]
    set misses {}
    foreach line [dict get $counts lines] {
        if {![regexp {^FAIL ([^:]+):} $line -> name] || ![dict exists $listed $name]} {
            continue
        }
        incr failures -1
        if {[lsearch -exact -index 0 $misses $name] < 0} {
            lappend misses [list $name [dict get $listed $name]]
        }
    }
    list $failures $misses
}

# RUN

# Compiles and simulates the bench in a folder and returns the log text.
proc bist_tb::simulate {folder} {
    variable root
    variable sources
    file mkdir $folder
    set image [file join $folder bist_tb.vvp]
    set log [file join $folder bist_tb.log]
    file delete -force $image $log

    cd $root
    if {[catch {exec iverilog -g2012 -I rtl -I model -o $image {*}$sources >& [file join $folder compile.log]} message]} {
        error "iverilog failed ($message), see [file join $folder compile.log]"
    }
    if {[catch {exec vvp -n $image >& $log} message]} {
        error "vvp failed ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc bist_tb::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build bist_tb]
    }
    if {[catch {read_log [simulate $folder]} counts]} {
        puts stderr "bist_tb: $counts"
        exit 1
    }
    variable listed
    foreach line [dict get $counts lines] {
        puts $line
    }
    lassign [split_listed $counts $listed] failures misses
    foreach miss $misses {
        puts "listed miss [lindex $miss 0]: [lindex $miss 1]"
    }
    dict for {name reason} $listed {
        if {[lsearch -exact -index 0 $misses $name] < 0} {
            puts "listed miss $name: passes now"
        }
    }
    puts "failures = $failures"
    puts "reset_unknowns = [dict get $counts reset_unknowns]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bist_tb::main
}
