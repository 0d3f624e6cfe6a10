source [file join [file dirname [file dirname [file normalize [info script]]]] bench measure.tcl]
source [file join [file dirname [info script]] crossings.tcl]
source [file join [file dirname [info script]] judge.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bench runs.tcl]

namespace eval faults {
    variable open_ohms 100meg
    variable short_ohms 1
    variable headroom 0.5
    # One run a core, because the campaign is CI's longest bench and outlasts the others. nproc would
    # read the OMP_NUM_THREADS of 1 that signoff sets for its benches, so getconf counts the cores.
    variable workers [expr {[catch {exec getconf _NPROCESSORS_ONLN} cores] ? 4 : $cores}]
    variable post [file join [file dirname [file dirname [file normalize [info script]]]] bench post.tcl]
    # devices under test, by the subcircuit that holds them
    variable targets {lna spice/lna.sp crestsense_core spice/crestsense.sp}
    variable drawn build/rejoined/lna.spice
    # passive models and the place of the model's name in an instance line
    variable passives {cap_cmim 3 rppd 4 rsil 4}
    variable terminals {sg13_lv_nmos {d g s b} cap_cmim {top bottom} coil {a b}}
}

# FAULT LIST

# The instance lines of one subcircuit, each as its words without the comment.
proc faults::instances {text subckt} {
    set inside 0
    set found {}
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} [lindex [split $line ";"] 0]]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
        } elseif {$inside && [string match -nocase x* [lindex $words 0]]} {
            lappend found $words
        }
    }
    return $found
}

# The transistors, capacitors and coils of one subcircuit, as {instance nodes model}.
proc faults::devices {text subckt} {
    variable terminals
    set devices {}
    foreach words [instances $text $subckt] {
        foreach {model names} $terminals {
            set count [llength $names]
            if {[lindex $words [expr {$count + 1}]] eq $model} {
                lappend devices [list [lindex $words 0] [lrange $words 1 $count] $model]
            }
        }
    }
    if {[llength $devices] == 0} {
        error "no transistor, capacitor or coil in $subckt"
    }
    return $devices
}

# Opens at every terminal and shorts across every terminal pair, as {name kind subckt instance
# terminal(s)}. A short across two terminals on one net changes nothing and goes to the untestable list.
proc faults::fault_list {subckt devices} {
    variable terminals
    set faults {}
    set untestable {}
    foreach device $devices {
        lassign $device instance nodes model
        set names [dict get $terminals $model]
        foreach name $names node $nodes {
            lappend faults [list $instance.open_$name open $subckt $instance [lsearch $names $name]]
        }
        for {set i 0} {$i < [llength $names]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
                set name $instance.short_[lindex $names $i]_[lindex $names $j]
                if {[lindex $nodes $i] eq [lindex $nodes $j]} {
                    lappend untestable [list $name "both terminals on [lindex $nodes $i]"]
                } else {
                    lappend faults [list $name short $subckt $instance [list $i $j]]
                }
            }
        }
    }
    list $faults $untestable
}

# The subcircuit text with one fault in place: an open puts a resistor in series with the terminal,
# a short puts one across the pair.
proc faults::inject {text fault} {
    variable open_ohms
    variable short_ohms
    lassign $fault name kind subckt instance where
    set lines {}
    set found 0
    foreach line [split $text "\n"] {
        set words [regexp -inline -all {\S+} [lindex [split $line ";"] 0]]
        if {[lindex $words 0] ne $instance} {
            lappend lines $line
            continue
        }
        incr found
        if {$kind eq "open"} {
            set node [lindex $words [expr {$where + 1}]]
            lappend lines [join [lreplace $words [expr {$where + 1}] [expr {$where + 1}] ${node}_fault]]
            lappend lines "rfault $node ${node}_fault $open_ohms"
        } else {
            lappend lines $line
            lappend lines "rfault [lindex $words [expr {[lindex $where 0] + 1}]] [lindex $words [expr {[lindex $where 1] + 1}]] $short_ohms"
        }
    }
    if {$found != 1} {
        error "$name: $instance found $found times"
    }
    join $lines "\n"
}

# DRAWN LEAF

# The rejoined extraction of a drawn leaf with each capacitor and resistor written as its schematic
# line, so that a fault lands on the device that the schematic names. Transistors keep their drawn
# lines, whose names survive the rejoin and whose diffusion areas come from the layout. A passive is
# found by its model and its two nets, and every schematic transistor and passive must be found
# exactly once. The wiring capacitance stays.
proc faults::drawn_leaf {schematic drawn subckt} {
    variable passives
    set wanted [dict create]
    set transistors {}
    foreach words [instances $schematic $subckt] {
        if {[lindex $words 5] eq "sg13_lv_nmos" || [lindex $words 5] eq "sg13_lv_pmos"} {
            lappend transistors [lindex $words 0]
            continue
        }
        foreach {model at} $passives {
            if {[lindex $words $at] eq $model} {
                set key [list $model {*}[lsort [string tolower [lrange $words 1 2]]]]
                if {[dict exists $wanted $key]} {
                    error "two $model devices of $subckt between [join [lrange $key 1 2] { and }]"
                }
                dict set wanted $key [list [lindex $words 0] [join $words]]
            }
        }
    }
    set found [dict create]
    set lines {}
    foreach line [split $drawn "\n"] {
        set words [regexp -inline -all {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            foreach {model at} $passives {
                if {[lindex $words $at] ne $model} {
                    continue
                }
                set key [list $model {*}[lsort [string tolower [lrange $words 1 2]]]]
                if {[dict exists $wanted $key]} {
                    lassign [dict get $wanted $key] instance text
                    dict incr found $instance
                    set line $text
                }
            }
        }
        lappend lines $line
    }
    foreach instance $transistors {
        dict set found $instance [llength [lsearch -all -regexp $lines "^$instance\\s"]]
    }
    foreach instance [list {*}$transistors {*}[lmap entry [dict values $wanted] {lindex $entry 0}]] {
        set count [expr {[dict exists $found $instance] ? [dict get $found $instance] : 0}]
        if {$count != 1} {
            error "$instance of the schematic is found $count times in the drawn $subckt"
        }
    }
    join $lines "\n"
}

# RUN DECKS

# A bench's own deck (tone_step unless named) on a folder of leaf copies. The operating point is
# written whole, so that any node beyond the supply shows.
proc faults::deck {bench header folder {name tone_step} {quick 1}} {
    set text [string map [list ".include spice/crestsense.sp" ".include $folder/crestsense.sp\n.include $folder/lna.sp\n.include $folder/isense.sp\n.include $folder/envdet.sp"] $bench]
    if {[string first "$folder/lna.sp" $text] < 0} {
        error "the $name deck does not include spice/crestsense.sp"
    }
    set text [regsub {\.control\n} $text ".control\nset num_threads=1\n"]
    set text [regsub {(set wr_singlescale\n)} $text "\\1op\nwrdata operating.dat all\n"]
    if {[string first "wrdata operating.dat" $text] < 0} {
        error "the $name deck has no wr_singlescale line to follow"
    }
    # The windows read no settling, so the ADC's track phases are left out.
    if {$name eq "tone_step" && [regsub -line {^\.param adc_settling=1$} $text ".param adc_settling=0" text] != 1} {
        error "the tone_step deck has no line '.param adc_settling=1'"
    }
    # The fault sets run the tone-on transient trapezoidal at 10 ps with KLU, half the steps of Gear at
    # 5 ps.
    # Gear needs 5 ps to hold the tanks, while the trapezoidal rule does not damp them: the healthy
    # ratio reads 0.9837 against 0.9879 with Gear at 5 ps (tt, the LNA as drawn).
    set options {}
    if {$name eq "tone_step" && $quick} {
        if {[regsub -line {^tran 5p 205n 0 5p$} $text "tran 10p 205n 0 10p" text] != 1} {
            error "the tone_step deck has no line 'tran 5p 205n 0 5p'"
        }
        set options [list ".options klu method=trap"]
    }
    set lines [split $text "\n"]
    join [list [lindex $lines 0] ".include $header" {*}$options {*}[lrange $lines 1 end]] "\n"
}

# One folder a run: the leaves (one of them faulted) and the deck.
proc faults::prepare {folder sources bench header fault} {
    variable targets
    file mkdir $folder
    foreach name {lna isense envdet coil crestsense} {
        set text [dict get $sources $name]
        if {$fault ne "" && [dict get $targets [lindex $fault 2]] eq "spice/$name.sp"} {
            set text [inject $text $fault]
        }
        runs::write_file [file join $folder $name.sp] $text
    }
    runs::write_file [file join $folder run.sp] [deck $bench $header [file normalize $folder]]
}

# RESULTS

# The highest node voltage of the operating point; a missing or garbled table fails.
proc faults::highest_node {path} {
    set table [measure::read_table $path]
    set highest ""
    foreach name [dict keys $table] {
        if {$name eq "time" || [string match *#* $name] || [string match *\[* $name]} {
            continue
        }
        foreach value [measure::column $table $name] {
            if {$highest eq "" || $value > $highest} {
                set highest $value
            }
        }
    }
    if {$highest eq ""} {
        error "$path holds no node voltage"
    }
    return $highest
}

# tone_step's figures of one run, which must hold the named ones. A faulted part may leave a margin
# that the windows never judge unmeasured (a follower with no current), so post's exit status is not
# taken as the verdict.
proc faults::read_post {folder names} {
    variable post
    set printed [file join $folder post.log]
    set reasons [file join $folder post.err]
    catch {exec [info nameofexecutable] $post tone_step $folder > $printed 2> $reasons}
    if {[catch {crossings::read_figures $printed} figures]} {
        set figures {}
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            set lines [split [string trim [runs::read_file $reasons]] "\n"]
            set reason [lsearch -inline -glob $lines "$name: *"]
            if {$reason eq ""} {
                set reason [lsearch -inline -glob $lines "tone_step: *"]
            }
            error [expr {$reason eq "" ? "no $name" : "no $name ($reason)"}]
        }
    }
    return $figures
}

# The figures of a finished run, or an error that makes it a miss.
proc faults::outcome {folder code vdd} {
    variable headroom
    if {$code != 0} {
        error "ngspice failed"
    }
    set log [runs::read_file [file join $folder run.log]]
    if {[regexp -line {^.*(?:[Ee]rror|[Tt]imestep too small|singular matrix).*$} $log line]} {
        error "ngspice: [string trim $line]"
    }
    set highest [highest_node [file join $folder operating.dat]]
    if {$highest > $vdd + $headroom} {
        error [format "a node at %.2f V" $highest]
    }
    set figures [read_post $folder {vcs_off_v ved_off_v amp_rise_codes ref_amp_rise_codes}]
    set highest [expr {max($highest, [dict get $figures vcs_off_v], [dict get $figures ved_off_v])}]
    if {$highest > $vdd + $headroom} {
        error [format "a node at %.2f V" $highest]
    }
    return $figures
}

# COVERAGE

# Percent of injected faults that the windows flag; a run that failed is a miss.
proc faults::coverage {results} {
    set caught 0
    set injected 0
    foreach {name result} $results {
        incr injected
        if {[lindex $result 0] eq "caught"} {
            incr caught
        }
    }
    if {$injected == 0} {
        error "no fault was injected"
    }
    expr {100.0 * $caught / $injected}
}

# MAIN

proc faults::main {} {
    global env
    variable targets
    variable workers
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root $env(SIGNOFF_DIR)
    set sources [dict create]
    foreach name {lna isense envdet coil crestsense} {
        dict set sources $name [runs::read_file spice/$name.sp]
    }
    # The LNA runs as drawn, because the windows come from the drawn circuit and the schematic lacks
    # the input's layout capacitance that Lg is centred on. The sensors stay schematic.
    variable drawn
    if {![file readable $drawn]} {
        error "no $drawn (make rejoin)"
    }
    dict set sources lna [drawn_leaf [dict get $sources lna] [runs::read_file $drawn] lna]
    set bench [runs::read_file bench/tone_step.sp]
    set codes [judge::read_windows [runs::read_file rtl/bist_windows.svh]]

    set faults {}
    set untestable {}
    foreach {subckt path} $targets {
        lassign [fault_list $subckt [devices [runs::read_file $path] $subckt]] found null
        lappend faults {*}$found
        lappend untestable {*}$null
    }

    set folders [list [file join $root healthy]]
    prepare [file join $root healthy] $sources $bench $env(SIGNOFF_HEADER) ""
    foreach fault $faults {
        set folder [file join $root [lindex $fault 0]]
        prepare $folder $sources $bench $env(SIGNOFF_HEADER) $fault
        lappend folders $folder
    }
    set status [runs::run_decks $folders $workers]

    # a healthy part outside the windows makes every verdict meaningless
    set healthy [outcome [file join $root healthy] [dict get $status [file join $root healthy]] $env(SIGNOFF_VDD)]
    set flags [judge::verdict [judge::reading $healthy] $codes production]
    if {[llength $flags] > 0} {
        error "the healthy circuit reads $flags"
    }

    set results {}
    foreach fault $faults {
        set name [lindex $fault 0]
        set folder [file join $root $name]
        if {[catch {outcome $folder [dict get $status $folder] $env(SIGNOFF_VDD)} figures]} {
            lappend results $name [list miss "run failed: $figures"]
            continue
        }
        set reading [judge::reading $figures]
        set flags [judge::verdict $reading $codes production]
        set text [format "Vcs %.3f V, Ved %.3f V, rises %.1f and %.1f codes, ratio %d" [dict get $figures vcs_off_v] \
            [dict get $figures ved_off_v] [dict get $reading rise] [dict get $reading reference] [dict get $reading ratio]]
        if {[llength $flags] > 0} {
            lappend results $name [list caught "[join $flags ,]: $text"]
        } else {
            lappend results $name [list miss "passes: $text"]
        }
    }

    # The runs carry the tanks at 10 ps, so the healthy run's small-signal gain is set beside lna_ac's.
    if {[dict exists $healthy gain_vs_ac_db]} {
        puts [format "healthy: transient gain less the AC gain %.3f dB" [dict get $healthy gain_vs_ac_db]]
    } else {
        puts "healthy: transient gain less the AC gain not measured"
    }
    foreach entry $untestable {
        puts "untestable [lindex $entry 0]: [lindex $entry 1]"
    }
    foreach {name result} $results {
        puts "[lindex $result 0] $name: [lindex $result 1]"
    }
    puts [format "faults: %d injected, %d untestable" [expr {[llength $results] / 2}] [llength $untestable]]
    puts [format "coverage_pct = %.1f" [coverage $results]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch faults::main message]} {
        puts stderr "faults: $message"
        exit 1
    }
}
