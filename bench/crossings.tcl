namespace eval crossings {
    variable config signoff/crossings/crossings.toml
    variable benches {lna_ac isense_dc isense_loop ved_step tone_step}
    variable samples 5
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

# The worse of two samples against a row's bound; without a bound, the later one.
proc crossings::worse {kept value limit} {
    lassign $limit low high
    if {$kept eq "" || ($low eq "" && $high eq "")} {
        return $value
    }
    if {$low ne ""} {
        return [expr {min($kept, $value)}]
    }
    expr {max($kept, $value)}
}

# RUNS

proc crossings::run {cores names} {
    variable config
    variable benches
    variable samples
    set commands {}
    foreach bench $benches {
        # mismatch only where a row asks for it
        set count [expr {$bench eq "isense_dc" ? $samples : 0}]
        set command [list signoff sim $config $bench --corner [join $names ,] --samples $count -j $cores]
        lappend commands [join $command]
        if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
            puts stderr "$bench: $message"
        }
    }
    return $commands
}

# TABLE

proc crossings::write_table {output commands limits rows} {
    variable benches
    set corners [lmap row $rows {lindex $row 0}]
    set columns {}
    set table [dict create]
    set failures 0
    foreach bench $benches {
        foreach corner $corners {
            set folder [file join build signoff crossings.sim.$bench spec $bench]
            set runs [lsort [glob -nocomplain -directory $folder -type d $corner ${corner}_sample_*]]
            if {[llength $runs] == 0} {
                dict set table $corner $bench.run "no run"
                incr failures
            }
            foreach run $runs {
                if {[catch {read_figures [file join $run post.log]} figures]} {
                    dict set table $corner $bench.run "failed"
                    incr failures
                    continue
                }
                dict for {name value} $figures {
                    set key $bench.$name
                    if {$key ni $columns} {
                        lappend columns $key
                    }
                    set limit [expr {[dict exists $limits $key] ? [dict get $limits $key] : {{} {}}}]
                    set kept [expr {[dict exists $table $corner $key] ? [dict get $table $corner $key] : ""}]
                    dict set table $corner $key [worse $kept $value $limit]
                }
            }
        }
    }

    set channel [open $output w]
    puts $channel "# Crossings\n"
    puts $channel "Each block's shortest benches at the crossings of process, passives, supply and temperature, on the"
    puts $channel "netlists that signoff/crestsense.toml simulates (the extraction of each drawn leaf). isense_dc takes"
    puts $channel "the worst of its mismatch samples. A figure that misses its row is marked **(miss)**.\n"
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
    puts $channel "\nMade by `make crossings`, which ran:\n"
    foreach command $commands {
        puts $channel "    $command"
    }
    close $channel
    return $failures
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv output cores
    if {$output eq ""} {
        puts stderr "usage: tclsh bench/crossings.tcl OUTPUT.md \[CORES\]"
        exit 2
    }
    if {$cores eq ""} {
        set cores 4
    }
    cd [file dirname [file dirname [file normalize [info script]]]]
    set channel [open signoff/crestsense.limits.toml]
    set limits [crossings::row_limits [read $channel]]
    close $channel
    set channel [open $crossings::config]
    set rows [crossings::read_corners [read $channel]]
    close $channel
    set commands [crossings::run $cores [lmap row $rows {lindex $row 0}]]
    set failures [crossings::write_table $output $commands $limits $rows]
    puts "crossings: $failures figures missed or failed; table in $output"
}
