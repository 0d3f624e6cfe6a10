namespace eval bist_tb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/crestsense_model.sv rtl/bist_ctrl.sv rtl/bist_tb.sv}
    variable cases_file model/cases.svh
    variable noise_file model/reading_noise.svh
    variable parts_file bist_parts.svh
    variable end_line "bist_tb: end of run"

    # Each corner and crossing takes its own reading at its process and passives, at 27 C and 1.2 V.
    variable references {
        tt tt
        slow_cold ss_typical
        slow_hot ss_typical
        fast_cold ff_typical
        ss_fastpass_hot ss_fastpass_typical
        ss_fastpass_cold ss_fastpass_typical
        ff_lowsupply_hot ff_typical
        ff_slowpass_hot ff_slowpass_typical
        ss_cold_high ss_typical
        fs_cold fs_typical
        fs_hot fs_typical
        sf_cold sf_typical
        sf_hot sf_typical
    }

    # cases that fail and stay in as listed misses, with the reason
    variable listed [dict create]
}

# CASE LIST

# The cases of model/cases.svh as a list of {index name}, in index order. The count must match
# the list, and the indices must run from 0.
proc bist_tb::read_cases {text} {
    if {![regexp {`define BIST_CASE_COUNT (\d+)} $text -> count]} {
        error "the case list has no BIST_CASE_COUNT"
    }
    set cases {}
    foreach {-> index name} [regexp -all -inline -line {^`BIST_CASE\((\d+), "([^"]+)",} $text] {
        if {$index != [llength $cases]} {
            error "case $name has index $index, expected [llength $cases]"
        }
        if {[lsearch -exact -index 1 $cases $name] >= 0} {
            error "case $name is listed twice"
        }
        lappend cases [list $index $name]
    }
    if {[llength $cases] != $count} {
        error "BIST_CASE_COUNT is $count, but the list holds [llength $cases] cases"
    }
    if {$count == 0} {
        error "the case list is empty"
    }
    return $cases
}

# The names of the reading noise list must be those of the case list, in the same order.
proc bist_tb::check_noise {cases text} {
    set names {}
    foreach {-> index name} [regexp -all -inline -line {^`BIST_NOISE\((\d+), "([^"]+)",} $text] {
        if {$index != [llength $names]} {
            error "the reading noise of $name has index $index, expected [llength $names]"
        }
        lappend names $name
    }
    set expected [lmap entry $cases {lindex $entry 1}]
    if {$names ne $expected} {
        error "the reading noise is given for [join $names {, }], not for the cases [join $expected {, }]"
    }
}

# The parts that the bench runs, each {case reference} by index, and the notes on references that
# are missing. A case named only as a reference is no part of its own. A part whose reference is
# not in the list takes its own case instead.
proc bist_tb::parts {cases references} {
    set names [lmap entry $cases {lindex $entry 1}]
    set reference_only {}
    foreach name [dict values $references] {
        if {![dict exists $references $name]} {
            lappend reference_only $name
        }
    }
    set parts {}
    set notes {}
    foreach entry $cases {
        lassign $entry index name
        if {$name in $reference_only} {
            continue
        }
        if {![dict exists $references $name]} {
            lappend notes "$name names no reference, so its field cases take their own reading"
            lappend parts [list $index $index]
            continue
        }
        set reference [dict get $references $name]
        set found [lsearch -exact $names $reference]
        if {$found < 0} {
            lappend notes "$name: no case $reference, so its field cases take their own reading"
            lappend parts [list $index $index]
        } else {
            lappend parts [list $index $found]
        }
    }
    if {![llength $parts]} {
        error "the case list holds no corner"
    }
    list $parts $notes
}

# The bench's header: the parts' cases, each part's slot among the references, and each slot's case.
proc bist_tb::parts_header {parts} {
    set slots {}
    foreach part $parts {
        set reference [lindex $part 1]
        if {$reference ni $slots} {
            lappend slots $reference
        }
    }
    set text "// Written by rtl/bist_tb.tcl from model/cases.svh.\n"
    append text "`define BIST_PART_COUNT [llength $parts]\n"
    append text "`define BIST_REFERENCE_COUNT [llength $slots]\n"
    foreach {function values} [list \
            part_case [lmap part $parts {lindex $part 0}] \
            part_reference [lmap part $parts {lsearch -exact $slots [lindex $part 1]}] \
            reference_case $slots] {
        append text "\nfunction automatic int $function\(input int number);\n  case (number)\n"
        set number 0
        foreach value $values {
            append text "    $number: return $value;\n"
            incr number
        }
        append text "    default: return 0;\n  endcase\nendfunction\n"
    }
    return $text
}

# QUIET TESTS

# One quiet part's line as a dict: tests, pass, detuned, inconclusive, other, attempts, rejected and
# estimate (% of tests).
proc bist_tb::quiet_line {line} {
    set pattern {^quiet ([^:]+): (\d+) tests, (\d+) pass, (\d+) detuned, (\d+) inconclusive, (\d+) other, ratio (\d+)\.\.(\d+); (\d+) attempts, (\d+) rejected; estimated inconclusive ([0-9.]+) %$}
    if {![regexp $pattern $line -> name tests pass detuned inconclusive other least most attempts rejected estimate]} {
        error "'$line' is no quiet part's line"
    }
    if {$tests == 0 || $pass + $detuned + $inconclusive + $other != $tests} {
        error "'$line' does not add up"
    }
    if {$rejected > $attempts || $attempts < $tests} {
        error "'$line' has more rejected attempts than attempts or fewer attempts than tests"
    }
    dict create name $name tests $tests pass $pass detuned $detuned inconclusive $inconclusive other $other \
        attempts $attempts rejected $rejected estimate $estimate
}

# The worst quiet part by each figure, as {figure value part}: the estimated share of inconclusive
# tests from the share of attempts rejected, the share of tests that ended inconclusive, and the
# share that read anything but pass or inconclusive.
proc bist_tb::quiet_figures {lines count} {
    if {[llength $lines] != $count} {
        error "[llength $lines] quiet parts reported, not $count"
    }
    set parts [lmap line $lines {quiet_line $line}]
    set figures {}
    foreach {figure script} {
        quiet_inconclusive_pct {dict get $part estimate}
        quiet_observed_pct {expr {100.0 * [dict get $part inconclusive] / [dict get $part tests]}}
        quiet_wrong_pct {expr {100.0 * ([dict get $part detuned] + [dict get $part other]) / [dict get $part tests]}}
    } {
        set worst ""
        set worst_at ""
        foreach part $parts {
            set value [eval $script]
            if {$worst eq "" || $value > $worst} {
                set worst $value
                set worst_at [dict get $part name]
            }
        }
        lappend figures [list $figure $worst $worst_at]
    }
    return $figures
}

# LOG

# The case lines, the quiet parts' lines and the counts of a bench log, as a dict: failures, and for
# the cases reset_unknowns. A log that stops before the end line, lacks a count, holds none of its
# kind's lines (cases or quiet), or whose counts disagree with its FAIL and UNKNOWN lines fails.
proc bist_tb::read_log {text {kind cases}} {
    variable end_line
    set lines [split $text "\n"]
    set ends [lsearch -all -exact $lines $end_line]
    if {[llength $ends] != 1} {
        error "the bench did not reach its end line"
    }
    set counts [dict create]
    set cases {}
    set quiet {}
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
        } elseif {[string match "quiet *" $line]} {
            lappend quiet $line
        }
    }
    set names [dict get {cases {failures reset_unknowns} quiet failures} $kind]
    foreach name $names {
        if {![dict exists $counts $name]} {
            error "the log has no $name count"
        }
    }
    if {$kind eq "cases" && [llength [lsearch -all -glob $cases "case *"]] == 0} {
        error "the log holds no case"
    }
    if {$kind eq "quiet" && [llength $quiet] == 0} {
        error "the log holds no quiet part"
    }
    if {[dict get $counts failures] != $fail_lines} {
        error "failures = [dict get $counts failures] against $fail_lines FAIL lines"
    }
    if {"reset_unknowns" ni $names && ([dict exists $counts reset_unknowns] || $unknown_lines > 0)} {
        error "a $kind log has no reset checks"
    }
    if {"reset_unknowns" in $names && [dict get $counts reset_unknowns] != $unknown_lines} {
        error "reset_unknowns = [dict get $counts reset_unknowns] against $unknown_lines UNKNOWN lines"
    }
    dict set counts lines $cases
    dict set counts quiet $quiet
    return $counts
}

# The figure of one case line: {gain ratio low high}, the gain change in dB (empty where it was
# forced) and the ratio against the bounds that applied.
proc bist_tb::case_figure {line} {
    set number {-?[0-9]+(?:\.[0-9]+)?}
    if {![regexp "^case \[^:\]+: \[^(\]*\\((?:gain ($number) dB|gain forced to $number dB), ratio (\[0-9\]+) against ($number)\\.\\.($number)\[;)\]" \
            $line -> gain ratio low high]} {
        error "'$line' has no ratio figure"
    }
    list $gain $ratio $low $high
}

# The ratio of a listed case against the bound it missed, from its case line.
proc bist_tb::miss_figure {counts name} {
    set line [lsearch -inline -glob [dict get $counts lines] "case $name: *"]
    if {$line eq ""} {
        error "no case line for $name"
    }
    lassign [case_figure $line] gain ratio low high
    set shift [expr {$gain eq "" ? "" : ", gain $gain dB"}]
    if {$ratio < $low} {
        return "ratio $ratio below the bound $low$shift"
    } elseif {$ratio > $high} {
        return "ratio $ratio above the bound $high$shift"
    } elseif {$ratio - $low <= $high - $ratio} {
        return "ratio $ratio inside the bound $low$shift"
    }
    return "ratio $ratio inside the bound $high$shift"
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

proc bist_tb::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Writes the parts header into a folder and returns the case list and the notes on missing
# references.
proc bist_tb::prepare {folder} {
    variable root
    variable cases_file
    variable parts_file
    variable noise_file
    variable references
    set cases [read_cases [read_text [file join $root $cases_file]]]
    check_noise $cases [read_text [file join $root $noise_file]]
    lassign [parts $cases $references] found notes
    file mkdir $folder
    set channel [open [file join $folder $parts_file] w]
    puts -nonewline $channel [parts_header $found]
    close $channel
    list $cases $notes
}

# Compiles and simulates one top of the bench in a folder and returns the log text.
proc bist_tb::simulate {folder {top bist_tb}} {
    variable root
    variable sources
    file mkdir $folder
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    set compile [file join $folder $top.compile.log]
    file delete -force $image $log

    cd $root
    if {[catch {exec iverilog -g2012 -s $top -I rtl -I model -I $folder -o $image {*}$sources >& $compile} message]} {
        error "iverilog failed ($message), see $compile"
    }
    if {[catch {exec vvp -n $image >& $log} message]} {
        error "vvp failed ($message), see $log"
    }
    return [read_text $log]
}

proc bist_tb::main {} {
    variable root
    variable listed
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build bist_tb]
    }
    if {[catch {
        lassign [prepare $folder] cases notes
        set counts [read_log [simulate $folder]]
        lassign [split_listed $counts $listed] failures misses
        set figures [lmap miss $misses {miss_figure $counts [lindex $miss 0]}]
        set quiet_counts [read_log [simulate $folder bist_quiet] quiet]
        incr failures [dict get $quiet_counts failures]
        set quiet [quiet_figures [dict get $quiet_counts quiet] [llength $cases]]
    } message]} {
        puts stderr "bist_tb: $message"
        exit 1
    }
    foreach note $notes {
        puts "note: $note"
    }
    foreach line [dict get $counts lines] {
        puts $line
    }
    foreach miss $misses figure $figures {
        puts "listed miss [lindex $miss 0]: $figure; [lindex $miss 1]"
    }
    dict for {name reason} $listed {
        if {[lsearch -exact -index 0 $misses $name] < 0} {
            puts "listed miss $name: passes now"
        }
    }
    foreach line [concat [dict get $quiet_counts lines] [dict get $quiet_counts quiet]] {
        puts $line
    }
    puts "failures = $failures"
    puts "reset_unknowns = [dict get $counts reset_unknowns]"
    foreach entry $quiet {
        lassign $entry figure value part
        puts "worst $figure at $part"
        puts [format "%s = %.4f" $figure $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bist_tb::main
}
