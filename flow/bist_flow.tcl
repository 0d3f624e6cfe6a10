namespace eval bist_flow {
    variable corners {slow fast}
    variable checks {setup hold}
}

# REPORT PARSING

proc bist_flow::read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Timing lines are "CORNER CHECK SLACK", one for each corner and check. OpenSTA gives a huge slack
# where no path is constrained, so such a value fails.
proc bist_flow::slacks {path} {
    variable corners
    variable checks
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} {
            error "$path: unreadable line '$line'"
        }
        lassign $line corner check slack
        if {$corner ni $corners || $check ni $checks} {
            error "$path: unknown corner or check in '$line'"
        }
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "$path: no slack in '$line'"
        }
        if {[dict exists $found $check $corner]} {
            error "$path: $check at $corner is given twice"
        }
        dict set found $check $corner $slack
    }
    foreach check $checks {
        foreach corner $corners {
            if {![dict exists $found $check $corner]} {
                error "$path: no $check slack at $corner"
            }
        }
    }
    return $found
}

proc bist_flow::worst {values} {
    if {![llength $values]} {
        error "no slack to compare"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc bist_flow::timing_figures {path} {
    set found [slacks $path]
    return [dict create \
        setup_slack_ns [worst [dict values [dict get $found setup]]] \
        hold_slack_ns [worst [dict values [dict get $found hold]]]]
}

# The router writes an empty report when it leaves nothing, so its count is checked against the
# last iteration in the log to tell that apart from a report cut short.
proc bist_flow::route_violations {report log} {
    set count 0
    foreach line [split [read_text $report] \n] {
        set line [string trim $line]
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {$line ne "" && ![string match "srcs:*" $line] && ![string match "bbox =*" $line]} {
            error "$report: unreadable line '$line'"
        }
    }
    set counts [regexp -all -inline {Number of violations = (\d+)\.} [read_text $log]]
    if {![llength $counts]} {
        error "$log: no violation count"
    }
    set last [lindex $counts end]
    if {$last != $count} {
        error "$report holds $count violations, but $log ends with $last"
    }
    return $count
}

# TIMING SESSION

# The constraints are read afresh with the tree built, so port budgets count from the mean clock arrival.
set bist_flow::timing_script {
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/5_route.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)
read_spef $::env(RESULTS_DIR)/5_route.spef

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set report [open $::env(REPORTS_DIR)/bist_timing.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "$corner setup [worst_slack -corner $corner -max]"
    puts $report "$corner hold [worst_slack -corner $corner -min]"
}
close $report
}

# FLOW

proc bist_flow::run {root} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build bist_flow]
    }
    set design ihp-sg13g2/bist_ctrl/base
    foreach kind {logs objects reports results} {
        file delete -force [file join $work $kind $design]
    }
    file mkdir $work
    set make [list make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

    set log [file join $work bist_route.log]
    if {[catch {exec {*}$make route >& $log}]} {
        error "the flow stopped before routing was done, see $log"
    }

    variable timing_script
    set script [file join $work bist_timing.tcl]
    set channel [open $script w]
    puts $channel $timing_script
    close $channel
    set log [file join $work bist_timing.log]
    if {[catch {exec {*}$make run RUN_SCRIPT=$script RUN_LOG_NAME_STEM=bist_timing >& $log}]} {
        error "timing of the routed design failed, see $log"
    }

    set reports [file join $work reports $design]
    set figures [timing_figures [file join $reports bist_timing.rpt]]
    dict set figures route_violations [route_violations \
        [file join $reports 5_route_drc.rpt] [file join $work logs $design 5_2_route.log]]
    return $figures
}

# MAIN

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {bist_flow::run $root} figures]} {
        puts stderr "bist_flow: $figures"
        exit 1
    }
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]
    puts "route_violations = [dict get $figures route_violations]"
}
