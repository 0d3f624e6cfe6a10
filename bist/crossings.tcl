namespace eval crossings {
    variable config signoff/crossings/crossings.toml
    variable benches {lna_ac isense_dc isense_loop ved_step tone_step}
    variable samples 5

    # the tone's worst case: +1.5 dB on the 2:1 VSWR circle at eight phases
    variable tone_worst_peak 0.2971
    variable vswr 2
    variable vswr_phases {0 45 90 135 180 225 270 315}
    variable vswr_worst_phase 135                         ;# the one that CI runs
    variable worst_case [list --at tone_peak=$tone_worst_peak --at vswr=$vswr --at vswr_phase=[join $vswr_phases ,]]
    variable worst_figures {m2_margin_v follower_margin_pct gain_vs_ac_db}
    # the rows that judge the worst case's figures: CI holds them on the model bench's worst-phase run
    variable worst_rows {m2_margin_v model.m2_margin_worst_v follower_margin_pct model.follower_margin_worst_pct
        gain_vs_ac_db tone_step.gain_vs_ac_db}

    # the worse side of figures that no row bounds
    variable worst_of {m2_margin_v min follower_margin_pct min settle_vcs_mv max settle_ved_mv max
        downswing_m30_v min downswing_m25_v min gain_vs_ac_db abs compression_m25_db max}
}

# CORNERS

# The corners of a configuration, each as {name process vdd temp passives}.
proc crossings::read_corners {text} {
    set corners {}
    foreach block [lrange [split $text "\["] 1 end] {
        if {![string match {\[corner\]\]*} "\[$block"]} {
            continue
        }
        set fields [dict create res ""]
        foreach key {name process vdd temp res} {
            if {[regexp "\n$key = \"?(\[^\"\n\]+)\"?" $block -> value]} {
                dict set fields $key $value
            } elseif {$key ne "res"} {
                error "a corner has no $key"
            }
        }
        set passives [dict get {"" typical bcs fast wcs slow} [dict get $fields res]]
        lappend corners [list [dict get $fields name] [dict get $fields process] [dict get $fields vdd] \
            [dict get $fields temp] $passives]
    }
    if {[llength $corners] == 0} {
        error "no corner"
    }
    return $corners
}

# LIMITS

# The binding rows of a limits file that judge a bench figure, as BENCH.FIGURE to {min max}.
proc crossings::row_limits {text} {
    set limits [dict create]
    foreach block [lrange [split $text "\["] 1 end] {
        if {![string match {\[spec\]\]*} "\[$block"] || ![regexp {figure = "(\w+)\.(\w+)"} $block -> bench name]} {
            continue
        }
        if {[regexp {stretch = true} $block]} {
            continue
        }
        set low ""
        set high ""
        regexp {\nmin = ([-0-9.eE+]+)} $block -> low
        regexp {\nmax = ([-0-9.eE+]+)} $block -> high
        if {$low eq "" && $high eq ""} {
            error "the row on $bench.$name has no bound"
        }
        dict set limits $bench.$name [list $low $high]
    }
    if {[dict size $limits] == 0} {
        error "no row judges a bench figure"
    }
    return $limits
}

# The rows of several files (the locked limits and the project's own rows), as one dict, with the
# worst case's figures under the rows that judge them.
proc crossings::all_limits {texts} {
    variable worst_rows
    set limits [dict create]
    foreach text $texts {
        set limits [dict merge $limits [row_limits $text]]
    }
    foreach {name row} $worst_rows {
        if {[dict exists $limits $row]} {
            dict set limits tone_step_worst.$name [dict get $limits $row]
        }
    }
    return $limits
}

# The figures that a post script printed, as a dict; a line of another form fails.
proc crossings::read_figures {path} {
    if {![file readable $path]} {
        error "no figures in $path"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^(\w+) = ([-0-9.eE+]+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: '$line' is no figure"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures in $path"
    }
    return $figures
}

proc crossings::misses {value limit} {
    lassign $limit low high
    expr {($low ne "" && $value < $low) || ($high ne "" && $value > $high)}
}

# The side on which a figure is worse: min, max, or empty for a figure that has none.
proc crossings::direction {key limits} {
    variable worst_of
    if {[dict exists $limits $key]} {
        lassign [dict get $limits $key] low high
        if {$low ne "" && $high ne ""} {
            if {$low != -$high} {
                error "the row on $key is two-sided off zero, so no side is worse"
            }
            return abs
        }
        if {$low ne ""} {
            return min
        }
        if {$high ne ""} {
            return max
        }
    }
    set name [lindex [split $key .] end]
    if {[dict exists $worst_of $name]} {
        return [dict get $worst_of $name]
    }
    return ""
}

# The worse of two runs' values; without a side, the later one. On the side abs the larger magnitude
# is worse and keeps its sign.
proc crossings::worse {kept value direction} {
    if {$kept eq "" || $direction eq ""} {
        return $value
    }
    if {$direction eq "min"} {
        return [expr {min($kept, $value)}]
    }
    if {$direction eq "max"} {
        return [expr {max($kept, $value)}]
    }
    if {$direction eq "abs"} {
        return [expr {abs($value) > abs($kept) ? $value : $kept}]
    }
    error "no side '$direction'"
}

# RUNS

# Each run set as {label bench folder patterns figures arguments}: the benches at each crossing, and
# tone_step again at the tone's worst case. An empty figure list keeps every figure.
proc crossings::run_sets {} {
    variable benches
    variable samples
    variable worst_case
    variable worst_figures
    set sets {}
    foreach bench $benches {
        # mismatch only where a row asks for it
        set count [expr {$bench eq "isense_dc" ? $samples : 0}]
        lappend sets [list $bench $bench build/signoff/crossings.sim.$bench {{} _sample_*} {} [list --samples $count]]
    }
    lappend sets [list tone_step_worst tone_step build/signoff/crossings.sim.tone_step_worst {_tone_peak_*} \
        $worst_figures [list {*}$worst_case --samples 0 --out build/signoff/crossings.sim.tone_step_worst]]
}

proc crossings::command {set cores names} {
    variable config
    lassign $set label bench folder patterns figures arguments
    list signoff sim $config $bench --corner [join $names ,] {*}$arguments -j $cores
}

proc crossings::run {cores names} {
    set commands {}
    foreach set [run_sets] {
        set command [command $set $cores $names]
        lappend commands [join $command]
        if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
            puts stderr "[lindex $set 0]: $message"
        }
    }
    return $commands
}

# The worst of each figure over a set's runs at one corner, as label.figure to value, or the
# dict {label.run failed} or {label.run "no run"} when a run is missing or printed no figures.
proc crossings::read_runs {set corner limits} {
    lassign $set label bench folder patterns figures
    set found {}
    foreach pattern $patterns {
        lappend found {*}[glob -nocomplain -directory [file join $folder spec $bench] -type d $corner$pattern]
    }
    set found [lsort -unique $found]
    if {[llength $found] == 0} {
        return [dict create $label.run "no run"]
    }
    set worst [dict create]
    set phases [dict create]
    foreach run $found {
        if {[catch {read_figures [file join $run post.log]} values]} {
            return [dict create $label.run failed]
        }
        set phase [expr {[regexp {_vswr_phase_([0-9.]+)$} $run -> angle] ? $angle : ""}]
        foreach name [expr {$figures eq "" ? [dict keys $values] : $figures}] {
            if {![dict exists $values $name]} {
                return [dict create $label.run failed]
            }
            set key $label.$name
            set kept [expr {[dict exists $worst $key] ? [dict get $worst $key] : ""}]
            set value [dict get $values $name]
            dict set worst $key [worse $kept $value [direction $bench.$name $limits]]
            if {$phase ne "" && ($kept eq "" || [dict get $worst $key] != $kept)} {
                dict set phases $key.phase $phase
            }
        }
    }
    # the phase on the VSWR circle where each margin is least
    foreach name {m2_margin_v follower_margin_pct} {
        if {[dict exists $phases $label.$name.phase]} {
            dict set worst $label.${name}_phase [dict get $phases $label.$name.phase]
        }
    }
    return $worst
}

# TABLE

proc crossings::write_table {output commands limits rows} {
    set corners [lmap row $rows {lindex $row 0}]
    set columns {}
    set table [dict create]
    set failures 0
    foreach set [run_sets] {
        foreach corner $corners {
            set worst [read_runs $set $corner $limits]
            dict for {key value} $worst {
                if {[string match *.run $key]} {
                    incr failures
                } elseif {$key ni $columns} {
                    lappend columns $key
                }
                dict set table $corner $key $value
            }
        }
        # a set that ran nowhere still gets its row
        set label [lindex $set 0]
        if {[lsearch -glob $columns $label.*] < 0} {
            lappend columns $label.run
        }
    }

    set channel [open $output w]
    puts $channel "# Corners and crossings\n"
    puts $channel "Each block's shortest benches at the four corners and at the crossings of process, passives, supply"
    puts $channel "and temperature, on the netlists that signoff/crestsense.toml simulates (the drawn leaves, each RF"
    puts $channel "cell rejoined). isense_dc takes the worst of its mismatch samples. tone_step_worst is tone_step at the"
    puts $channel "tone's worst case (+1.5 dB, the board on the 2:1 VSWR circle at eight phases), and each of its"
    puts $channel "figures is the worst of the eight runs, with the phase where each margin is least. gain_vs_ac_db is"
    puts $channel "each transient's small-signal gain less the AC gain of the same deck, and compression_m25_db the"
    puts $channel "gain lost from -35 to -25 dBm. A figure that misses its row is marked **(miss)**.\n"
    puts $channel "| Corner | Process | Supply | Temperature | Passives |"
    puts $channel "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row name process vdd temp passives
        puts $channel "| $name | $process | $vdd V | $temp C | $passives |"
    }
    puts $channel ""
    puts $channel "| Figure | [join $corners { | }] |"
    puts $channel "|---[string repeat {|---} [llength $corners]]|"
    foreach key $columns {
        set cells {}
        foreach corner $corners {
            set bench [lindex [split $key .] 0]
            if {[dict exists $table $corner $bench.run]} {
                lappend cells [dict get $table $corner $bench.run]
            } elseif {![dict exists $table $corner $key]} {
                lappend cells "-"
            } elseif {[dict exists $limits $key] && [misses [dict get $table $corner $key] [dict get $limits $key]]} {
                lappend cells "[dict get $table $corner $key] **(miss)**"
                incr failures
            } else {
                lappend cells [dict get $table $corner $key]
            }
        }
        puts $channel "| $key | [join $cells { | }] |"
    }
    puts $channel "\nMade by bist/crossings.tcl (`make crossings`) from these runs:\n"
    foreach command $commands {
        puts $channel "    $command"
    }
    close $channel
    return $failures
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv output cores step
    if {$output eq "" || $step ni {"" read}} {
        puts stderr "usage: tclsh bist/crossings.tcl OUTPUT.md \[CORES\] \[read\]"
        exit 2
    }
    if {$cores eq ""} {
        set cores 4
    }
    cd [file dirname [file dirname [file normalize [info script]]]]
    set channel [open signoff/crestsense.limits.toml]
    set text [read $channel]
    close $channel
    set channel [open signoff/crestsense.toml]
    set own [read $channel]
    close $channel
    set limits [crossings::all_limits [list $text $own]]
    set rows [crossings::read_corners $text]
    set channel [open $crossings::config]
    lappend rows {*}[crossings::read_corners [read $channel]]
    close $channel
    set names [lmap row $rows {lindex $row 0}]
    if {$step eq "read"} {
        # the folders read are those that these commands write
        set commands [lmap set [crossings::run_sets] {join [crossings::command $set $cores $names]}]
    } else {
        set commands [crossings::run $cores $names]
    }
    set failures [crossings::write_table $output $commands $limits $rows]
    puts "crossings: $failures figures missed or failed; table in $output"
}
