# Runs each block's shortest benches at the crossings and writes the table of their figures.
# Usage: tclsh bench/crossings.tcl OUTPUT.md [CORES]

set root [file dirname [file dirname [file normalize [info script]]]]
set config signoff/crossings/crossings.toml
set corners {ss_fastpass_hot ss_fastpass_cold ff_lowsupply_hot ff_slowpass_hot fs_cold fs_hot sf_cold sf_hot}
set benches {lna_ac isense_dc isense_loop ved_step tone_step}
set samples 5

# LIMITS
# The rows of the locked limits that judge a bench figure, as figure to {min max}.
proc row_limits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set limits [dict create]
    foreach block [lrange [split $text "\["] 1 end] {
        if {![regexp {^\[spec\]\]} "\[$block"] || ![regexp {figure = "(\w+)\.(\w+)"} $block -> bench name]} {
            continue
        }
        if {[regexp {stretch = true} $block]} {
            continue
        }
        set low ""
        set high ""
        regexp {\nmin = ([-0-9.]+)} $block -> low
        regexp {\nmax = ([-0-9.]+)} $block -> high
        dict set limits $bench.$name [list $low $high]
    }
    return $limits
}

# The figures a post script printed, as a dict.
proc read_figures {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    set figures [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\w+) = ([-0-9.eE+]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc misses {value limit} {
    lassign $limit low high
    expr {($low ne "" && $value < $low) || ($high ne "" && $value > $high)}
}

# RUNS
cd $root
lassign $argv output cores
if {$output eq ""} {
    puts stderr "usage: tclsh bench/crossings.tcl OUTPUT.md \[CORES\]"
    exit 2
}
if {$cores eq ""} {
    set cores 4
}
set commands {}
foreach bench $benches {
    # mismatch only where a row asks for it
    set count [expr {$bench eq "isense_dc" ? $samples : 0}]
    set command [list signoff sim $config $bench --corner [join $corners ,] --samples $count -j $cores]
    lappend commands [join $command]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        puts stderr "$bench: $message"
    }
}

# TABLE
set limits [row_limits signoff/crestsense.limits.toml]
set columns {}
set table [dict create]
set failures 0
foreach bench $benches {
    foreach corner $corners {
        set folder [file join build signoff crossings.sim.$bench spec $bench]
        set runs [lsort [glob -nocomplain -directory $folder -type d "${corner}" "${corner}_sample_*"]]
        if {[llength $runs] == 0} {
            dict set table $corner $bench.run "no run"
            incr failures
            continue
        }
        foreach run $runs {
            set figures [read_figures [file join $run post.log]]
            if {[dict size $figures] == 0} {
                dict set table $corner $bench.run "failed"
                incr failures
            }
            dict for {name value} $figures {
                set key $bench.$name
                if {$key ni $columns} {
                    lappend columns $key
                }
                # the worst sample against the row, else the last
                if {[dict exists $table $corner $key] && [dict exists $limits $key]} {
                    lassign [dict get $limits $key] low high
                    set kept [dict get $table $corner $key]
                    if {($low ne "" && $value > $kept) || ($high ne "" && $value < $kept)} {
                        continue
                    }
                }
                dict set table $corner $key $value
            }
        }
    }
}

set channel [open $output w]
puts $channel "# Crossings\n"
puts $channel "Each block's shortest benches at the crossings of process, passives, supply and temperature, on the"
puts $channel "netlists that signoff/crestsense.toml simulates (the schematic, or the extraction of each drawn leaf)."
puts $channel "isense_dc takes the worst of $samples mismatch samples. A figure that misses its row is marked **(miss)**.\n"
puts $channel "| Corner | Process | Supply | Temperature | Passives |"
puts $channel "|---|---|---|---|---|"
foreach row {
    {ss_fastpass_hot ss 1.14 125 fast} {ss_fastpass_cold ss 1.14 -40 fast} {ff_lowsupply_hot ff 1.14 125 fast}
    {ff_slowpass_hot ff 1.14 125 slow} {fs_cold fs 1.20 -40 typical} {fs_hot fs 1.20 125 typical}
    {sf_cold sf 1.20 -40 typical} {sf_hot sf 1.20 125 typical}
} {
    lassign $row name process vdd temp passives
    puts $channel "| $name | $process | $vdd V | $temp C | $passives |"
}
puts $channel ""
puts $channel "| Figure | [join $corners { | }] |"
puts $channel "|---[string repeat {|---} [llength $corners]]|"
foreach key $columns {
    set cells {}
    foreach corner $corners {
        if {![dict exists $table $corner $key]} {
            lappend cells [expr {[dict exists $table $corner [lindex [split $key .] 0].run] ? [dict get $table $corner [lindex [split $key .] 0].run] : "-"}]
            continue
        }
        set value [dict get $table $corner $key]
        if {[dict exists $limits $key] && [misses $value [dict get $limits $key]]} {
            lappend cells "$value **(miss)**"
            incr failures
        } else {
            lappend cells $value
        }
    }
    puts $channel "| $key | [join $cells { | }] |"
}
puts $channel "\nMade by \`make crossings\`, which ran:\n"
foreach command $commands {
    puts $channel "    $command"
}
close $channel
puts "crossings: $failures figures missed or failed; table in $output"
