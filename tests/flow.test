package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow bist_flow.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set scratch [file join [tcltest::temporaryDirectory] flow-[pid]]
file mkdir $scratch

# TIMING

test timing-known {the worst of each check over both corners} -body {
    write_file $scratch/t.rpt "slow setup 37.2837\nslow hold 0.2392\nfast setup 38.8202\nfast hold 0.0661\n"
    bist_flow::timing_figures $scratch/t.rpt
} -result {setup_slack_ns 37.2837 hold_slack_ns 0.0661}

test timing-worse-first {the worse slack at the first corner} -body {
    write_file $scratch/t.rpt "slow setup -0.5\nslow hold 0.3\nfast setup 2.0\nfast hold 0.4\n"
    bist_flow::timing_figures $scratch/t.rpt
} -result {setup_slack_ns -0.5 hold_slack_ns 0.3}

test timing-worse-last {the worse slack at the second corner} -body {
    write_file $scratch/t.rpt "slow setup 2.0\nslow hold 0.4\nfast setup -0.5\nfast hold 0.3\n"
    bist_flow::timing_figures $scratch/t.rpt
} -result {setup_slack_ns -0.5 hold_slack_ns 0.3}

test timing-missing {a missing report fails} -body {
    bist_flow::timing_figures $scratch/none.rpt
} -returnCodes error -match glob -result {no report *}

test timing-empty {an empty report fails} -body {
    write_file $scratch/t.rpt ""
    bist_flow::timing_figures $scratch/t.rpt
} -returnCodes error -match glob -result {*no setup slack at slow}

test timing-corner-missing {a report without the fast corner fails} -body {
    write_file $scratch/t.rpt "slow setup 37.2\nslow hold 0.2\n"
    bist_flow::timing_figures $scratch/t.rpt
} -returnCodes error -match glob -result {*no setup slack at fast}

test timing-garbled {a word in place of a slack fails} -body {
    write_file $scratch/t.rpt "slow setup 37.2\nslow hold nan?\nfast setup 38.8\nfast hold 0.1\n"
    bist_flow::timing_figures $scratch/t.rpt
} -returnCodes error -match glob -result {*no slack in 'slow hold nan?'}

test timing-unconstrained {the huge slack of an unconstrained design fails} -body {
    write_file $scratch/t.rpt "slow setup 1e+30\nslow hold 0.2\nfast setup 38.8\nfast hold 0.1\n"
    bist_flow::timing_figures $scratch/t.rpt
} -returnCodes error -match glob -result {*no slack in 'slow setup 1e+30'}

test timing-twice {a check given twice at one corner fails} -body {
    write_file $scratch/t.rpt "slow setup 37.2\nslow setup 1.0\nslow hold 0.2\nfast setup 38.8\nfast hold 0.1\n"
    bist_flow::timing_figures $scratch/t.rpt
} -returnCodes error -match glob -result {*setup at slow is given twice}

test timing-truncated {a line cut short fails} -body {
    write_file $scratch/t.rpt "slow setup 37.2\nslow hold 0.2\nfast setup 38.8\nfast hold\n"
    bist_flow::timing_figures $scratch/t.rpt
} -returnCodes error -match glob -result {*unreadable line 'fast hold'}

# ROUTING

set violations "violation type: Metal Spacing
\tsrcs: net:_0743_
\tbbox = (29.1750, 160.1200) - (29.3800, 160.2950) on Layer Metal2
violation type: Short
\tsrcs: net:vcs_second\\\[8\\\] net:net259
\tbbox = (96.8850, 171.5050) - (97.0650, 171.6350) on Layer Metal3
"
set route_log "\[INFO DRT-0199\]   Number of violations = 340.
\[INFO DRT-0199\]   Number of violations = 2.
"

test route-known {violations left in the report} -body {
    write_file $scratch/drc.rpt $violations
    write_file $scratch/route.log $route_log
    bist_flow::route_violations $scratch/drc.rpt $scratch/route.log
} -result 2

test route-clean {an empty report after a clean last iteration} -body {
    write_file $scratch/drc.rpt ""
    write_file $scratch/route.log "\[INFO DRT-0199\]   Number of violations = 112.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
    bist_flow::route_violations $scratch/drc.rpt $scratch/route.log
} -result 0

test route-missing {a missing report fails} -body {
    write_file $scratch/route.log $route_log
    bist_flow::route_violations $scratch/none.rpt $scratch/route.log
} -returnCodes error -match glob -result {no report *}

test route-no-log {a report without its log fails} -body {
    write_file $scratch/drc.rpt ""
    bist_flow::route_violations $scratch/drc.rpt $scratch/none.log
} -returnCodes error -match glob -result {no report *}

test route-no-count {a log without a violation count fails} -body {
    write_file $scratch/drc.rpt ""
    write_file $scratch/route.log "\[INFO DRT-0194\] Start detail routing.\n"
    bist_flow::route_violations $scratch/drc.rpt $scratch/route.log
} -returnCodes error -match glob -result {*no violation count}

test route-cut-short {an empty report against a log with violations fails} -body {
    write_file $scratch/drc.rpt ""
    write_file $scratch/route.log $route_log
    bist_flow::route_violations $scratch/drc.rpt $scratch/route.log
} -returnCodes error -match glob -result {*holds 0 violations, but * ends with 2}

test route-garbled {an unknown line in the report fails} -body {
    write_file $scratch/drc.rpt "[string range $violations 0 40]\n%%garbage\n"
    write_file $scratch/route.log $route_log
    bist_flow::route_violations $scratch/drc.rpt $scratch/route.log
} -returnCodes error -match glob -result {*unreadable line '%%garbage'}

file delete -force $scratch
file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
