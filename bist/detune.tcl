source [file join [file dirname [file normalize [info script]]] faults.tcl]
source [file join [file dirname [file normalize [info script]]] judge.tcl]

namespace eval detune {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable post [file join $root bench post.tcl]
    variable tone 2.44e9
    variable workers 4                 ;# so signoff runs one corner at a time
    variable corners {tt slow_cold slow_hot fast_cold}
    # each corner's field reference: the same process at 27 C and 1.2 V
    variable references {tt tt slow_cold ss_typical slow_hot ss_typical fast_cold ff_typical}
    variable aims {production 4.0 field 3.0}
    variable run_command "signoff sim signoff/field/field.toml detune --corner tt,slow_cold,slow_hot,fast_cold,ss_typical,ff_typical -j 1 --out build/detune"
    variable sources {lna spice/lna.sp isense spice/isense.sp envdet spice/envdet.sp coil spice/coil.sp
        crestsense spice/crestsense.sp board bench/board.sp adc bench/adc.sp}
    variable decks {tone_step lna_ac}
    variable needed {tone_step {vcs_off_v ved_off_v amp_rise_codes ref_amp_rise_codes} lna_ac {gain_db}}
    variable set {}
}

# A fault: its name, where it sits (chip, board, or sensor for a broken sensor or tone path with the
# LNA good) and its edits, each {source old new} with old found exactly once in that source.
proc detune::fault {name kind edits} {
    variable set
    if {$kind ni {chip board sensor}} {
        error "$name: no kind '$kind'"
    }
    if {[lsearch -index 0 $set $name] >= 0} {
        error "$name is listed twice"
    }
    lappend set [list $name $kind $edits]
}

# FAULT SET

# Ctrim off its drawn area (a mask or etch slip): the tank tuned low or high
detune::fault ctrim_up_20 chip {{lna {xctrim RFOUT VDDL cap_cmim w=20.2u l=20.2u} {xctrim RFOUT VDDL cap_cmim w=22.1u l=22.1u}}}
detune::fault ctrim_up_50 chip {{lna {xctrim RFOUT VDDL cap_cmim w=20.2u l=20.2u} {xctrim RFOUT VDDL cap_cmim w=24.7u l=24.7u}}}
detune::fault ctrim_up_100 chip {{lna {xctrim RFOUT VDDL cap_cmim w=20.2u l=20.2u} {xctrim RFOUT VDDL cap_cmim w=28.6u l=28.6u}}}
detune::fault ctrim_up_150 chip {{lna {xctrim RFOUT VDDL cap_cmim w=20.2u l=20.2u} {xctrim RFOUT VDDL cap_cmim w=31.9u l=31.9u}}}
detune::fault ctrim_down_30 chip {{lna {xctrim RFOUT VDDL cap_cmim w=20.2u l=20.2u} {xctrim RFOUT VDDL cap_cmim w=16.9u l=16.9u}}}
detune::fault ctrim_down_60 chip {{lna {xctrim RFOUT VDDL cap_cmim w=20.2u l=20.2u} {xctrim RFOUT VDDL cap_cmim w=12.8u l=12.8u}}}
detune::fault ctrim_down_80 chip {{lna {xctrim RFOUT VDDL cap_cmim w=20.2u l=20.2u} {xctrim RFOUT VDDL cap_cmim w=9.0u l=9.0u}}}

# Ld off its value, a spiral with a turn too many or too few
detune::fault ld_8n chip {{crestsense {xld VDDL RFOUT coil l=5n q=10} {xld VDDL RFOUT coil l=8n q=10}}}
detune::fault ld_3n8 chip {{crestsense {xld VDDL RFOUT coil l=5n q=10} {xld VDDL RFOUT coil l=3.8n q=10}}}
detune::fault ld_3n chip {{crestsense {xld VDDL RFOUT coil l=5n q=10} {xld VDDL RFOUT coil l=3n q=10}}}

# lossy coils, as from thin or cracked top metal
detune::fault ld_q5 chip {{crestsense {xld VDDL RFOUT coil l=5n q=10} {xld VDDL RFOUT coil l=5n q=5}}}
detune::fault ld_q2 chip {{crestsense {xld VDDL RFOUT coil l=5n q=10} {xld VDDL RFOUT coil l=5n q=2}}}
detune::fault ls_q3 chip {{crestsense {xls source VSS coil l=1.1n q=10} {xls source VSS coil l=1.1n q=3}}}
detune::fault ls_q1_5 chip {{crestsense {xls source VSS coil l=1.1n q=10} {xls source VSS coil l=1.1n q=1.5}}}

# Ls off its value both ways; a small Ls raises the gain, which the upper bound must see
detune::fault ls_2n2 chip {{crestsense {xls source VSS coil l=1.1n q=10} {xls source VSS coil l=2.2n q=10}}}
detune::fault ls_3n3 chip {{crestsense {xls source VSS coil l=1.1n q=10} {xls source VSS coil l=3.3n q=10}}}
detune::fault ls_0n55 chip {{crestsense {xls source VSS coil l=1.1n q=10} {xls source VSS coil l=0.55n q=10}}}

# the wrong gate coil fitted on the board, a part from another reel
detune::fault lg_3n3 board {{board {xlg BOARD RFIN coil l=7.8n q=20} {xlg BOARD RFIN coil l=3.3n q=20}}}
detune::fault lg_12n board {{board {xlg BOARD RFIN coil l=7.8n q=20} {xlg BOARD RFIN coil l=12n q=20}}}
detune::fault lg_18n board {{board {xlg BOARD RFIN coil l=7.8n q=20} {xlg BOARD RFIN coil l=18n q=20}}}

# Cblk with most of its top plate lifted
detune::fault cblk_down_80 chip {{lna {xcblk GATE RFIN cap_cmim w=58u l=58u} {xcblk GATE RFIN cap_cmim w=25.9u l=25.9u}}}
detune::fault cblk_down_90 chip {{lna {xcblk GATE RFIN cap_cmim w=58u l=58u} {xcblk GATE RFIN cap_cmim w=18.3u l=18.3u}}}
detune::fault cblk_down_97 chip {{lna {xcblk GATE RFIN cap_cmim w=58u l=58u} {xcblk GATE RFIN cap_cmim w=9.2u l=9.2u}}}

# Mb off its drawn width, so the mirror runs M1 at 67 %, 33 % or 160 % of its current. The drawn Mb is
# six fingers of 3.3 um repeated by m, so the edit widens each finger.
detune::fault bias_weak_33 chip {{lna {w=3.3u l=0.13u ng=1 m=6} {w=4.95u l=0.13u ng=1 m=6}}}
detune::fault bias_weak_67 chip {{lna {w=3.3u l=0.13u ng=1 m=6} {w=9.9u l=0.13u ng=1 m=6}}}
detune::fault bias_strong_60 chip {{lna {w=3.3u l=0.13u ng=1 m=6} {w=2.07u l=0.13u ng=1 m=6}}}

# metal bridging part of the shunt, so it loads the tank harder
detune::fault rsil_bridged_70 chip {{lna {xrshunt RFOUT SHUNT VSS rsil w=1u l=50u} {xrshunt RFOUT SHUNT VSS rsil w=1u l=15u}}}
detune::fault rsil_bridged_90 chip {{lna {xrshunt RFOUT SHUNT VSS rsil w=1u l=50u} {xrshunt RFOUT SHUNT VSS rsil w=1u l=5u}}}
detune::fault shunt_bridged chip {{lna {xrshunt RFOUT SHUNT VSS rsil w=1u l=50u} {xrshunt RFOUT SHUNT VSS rsil w=1u l=5u}}
    {lna {xrtrim SHUNT VDDL VSS rppd w=2u l=1u} {xrtrim SHUNT VDDL VSS rppd w=4u l=1u}}}

# the RFOUT detector's follower with an open drain contact
detune::fault envdet_follower_open sensor [list \
    {crestsense {xenvdet RFOUT VDD VDD VSS IBIAS ED_SAMPLE VEDRAW VED envdet} {xenvdet RFOUT VDD VDD VSS IBIAS ED_SAMPLE VEDRAW VED envdet_rfout}} \
    [list envdet_rfout {xmfollower VDD RFOUT BUFFER} "rfault VDD follower_drain $faults::open_ohms\nxmfollower follower_drain RFOUT BUFFER"]]

# Cinj missing, so no tone reaches RFIN
detune::fault cinj_missing sensor {{lna {xcinj TONE RFIN cap_cmim w=4.5u l=4.5u} {* xcinj TONE RFIN cap_cmim w=4.5u l=4.5u}}}

# Cc to refdet with an open via
detune::fault cc_open sensor [list [list lna {xcc REFIN TONE} "rfault TONE cc_open $faults::open_ohms\nxcc REFIN cc_open"]]

# refdet's divider capacitor missing, so refdet sees the whole tone
detune::fault cdivide_missing sensor {{lna {xcdivide REFIN VSS cap_cmim w=7.8u l=7.8u} {* xcdivide REFIN VSS cap_cmim w=7.8u l=7.8u}}}

# the current sensor's copy device with an open drain contact
detune::fault mp_open sensor [list [list isense {xmp VCS PG A VDD} "rfault VCS mp_drain $faults::open_ohms\nxmp mp_drain PG A VDD"]]

# EDITS

proc detune::count {text string} {
    set count 0
    set start 0
    while {[set found [string first $string $text $start]] >= 0} {
        incr count
        set start [expr {$found + [string length $string]}]
    }
    return $count
}

# The RFOUT detector's own copy of the envdet leaf, so that a fault in it leaves refdet whole.
proc detune::rfout_detector {text} {
    set start [string first ".subckt envdet " $text]
    set stop [string first ".ends envdet" $text]
    if {$start < 0 || $stop < 0 || [count $text ".subckt envdet "] != 1} {
        error "the envdet source holds no single envdet subcircuit"
    }
    set copy [string range $text $start [expr {$stop + [string length ".ends envdet"] - 1}]]
    string map {".subckt envdet " ".subckt envdet_rfout " ".ends envdet" ".ends envdet_rfout"} $copy
}

# The sources with one fault's edits made.
proc detune::edit {sources name edits} {
    foreach edit $edits {
        lassign $edit source old new
        if {$source eq "envdet_rfout" && ![dict exists $sources envdet_rfout]} {
            dict set sources envdet_rfout [rfout_detector [dict get $sources envdet]]
        }
        if {![dict exists $sources $source]} {
            error "$name: no source $source"
        }
        set text [dict get $sources $source]
        set found [count $text $old]
        if {$found != 1} {
            error "$name: '$old' found $found times in $source"
        }
        if {$old eq $new} {
            error "$name: an edit of $source changes nothing"
        }
        set at [string first $old $text]
        dict set sources $source [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    if {[dict exists $sources envdet_rfout]} {
        if {[count [dict get $sources crestsense] " envdet_rfout"] != 1} {
            error "$name: the RFOUT detector's copy is not used"
        }
        dict set sources envdet "[dict get $sources envdet]\n[dict get $sources envdet_rfout]\n"
        dict unset sources envdet_rfout
    }
    return $sources
}

# RUN DECKS

# One run folder: the leaves, the board and one bench's deck, all on the folder's copies.
proc detune::prepare {folder sources deck bench header} {
    file mkdir $folder
    foreach name {lna isense envdet coil crestsense adc} {
        runs::write_file [file join $folder $name.sp] [dict get $sources $name]
    }
    set board [dict get $sources board]
    if {[count $board ".include adc.sp"] != 1} {
        error "the board does not include adc.sp"
    }
    runs::write_file [file join $folder board.sp] [string map [list ".include adc.sp" ".include $folder/adc.sp"] $board]
    if {[count $bench ".include bench/board.sp"] != 1} {
        error "the $deck deck does not include bench/board.sp"
    }
    set bench [string map [list ".include bench/board.sp" ".include $folder/board.sp"] $bench]
    # Outside CI the parametric set keeps Gear at 5 ps and the default solver. With KLU the operating
    # point of healthy parts warns of a singular matrix at slow_cold, fast_cold and ss_typical, which
    # fails a run here, although gmin stepping then reaches the default solver's operating point.
    if {$deck eq "tone_step" && [regsub -line {^\.options klu$} $bench "" bench] != 1} {
        error "the tone_step deck has no line '.options klu'"
    }
    runs::write_file [file join $folder run.sp] [faults::deck $bench $header $folder $deck 0]
}

# The bench's own post-processing, kept in the folder for the read step; its exit status is not the
# verdict, since a faulted part can leave figures that no window reads unmeasured.
proc detune::post {folder deck} {
    variable post
    catch {exec [info nameofexecutable] $post $deck $folder > [file join $folder post.log] 2> [file join $folder post.err]}
}

# The runs at one corner: the healthy part and, at a fault corner, every fault.
proc detune::names {corner} {
    variable corners
    variable references
    variable set
    if {$corner in $corners} {
        return [list healthy {*}[lmap fault $set {lindex $fault 0}]]
    }
    if {$corner in [dict values $references]} {
        return healthy
    }
    error "no fault set at the corner $corner"
}

proc detune::run_corner {} {
    global env
    variable root
    variable sources
    variable decks
    variable set
    variable workers
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set texts [dict create]
    foreach {name path} $sources {
        dict set texts $name [runs::read_file [file join $root $path]]
    }
    set drawn [file join $root $faults::drawn]
    if {![file readable $drawn]} {
        error "no $drawn (make rejoin)"
    }
    dict set texts lna [faults::drawn_leaf [dict get $texts lna] [runs::read_file $drawn] lna]
    set benches [dict create]
    foreach deck $decks {
        dict set benches $deck [runs::read_file [file join $root bench $deck.sp]]
    }

    set folders {}
    foreach name [names $env(SIGNOFF_CORNER)] {
        set edits [expr {$name eq "healthy" ? {} : [lindex [lsearch -inline -index 0 $set $name] 2]}]
        set faulted [edit $texts $name $edits]
        foreach deck $decks {
            set folder [file join $env(SIGNOFF_DIR) $name $deck]
            prepare $folder $faulted $deck [dict get $benches $deck] $env(SIGNOFF_HEADER)
            lappend folders $folder
        }
    }
    set status [runs::run_decks $folders $workers]
    set failed 0
    foreach folder $folders {
        runs::write_file [file join $folder status] "[dict get $status $folder]\n"
        post $folder [file tail $folder]
        if {[catch {read_deck $folder [file tail $folder]}]} {
            incr failed
        }
    }

    # a healthy part without figures leaves nothing to judge the faults against
    set healthy [read_run [file join $env(SIGNOFF_DIR) healthy]]
    puts [format "healthy_gain_db = %.3f" [dict get $healthy gain_db]]
    puts [format "healthy_ratio_code = %d" [dict get [judge::reading $healthy] ratio]]
    puts "failed_runs = $failed"
}

# RESULTS

# The figures of one deck's run; a run that failed or left a needed figure out fails with the reason.
proc detune::read_deck {folder deck} {
    variable needed
    variable tone
    set path [file join $folder status]
    if {![file readable $path]} {
        error "$deck did not run"
    }
    set code [string trim [runs::read_file $path]]
    if {$code ne "0"} {
        error [expr {$code eq "" ? "$deck: ngspice gave no exit status" : "$deck: ngspice exit $code"}]
    }
    set log [runs::read_file [file join $folder run.log]]
    if {[regexp -line {^.*(?:[Ee]rror|[Tt]imestep too small|singular matrix).*$} $log line]} {
        error "$deck: ngspice: [string trim $line]"
    }
    set reasons [split [string trim [runs::read_file [file join $folder post.err]]] "\n"]
    set garbled ""
    if {[catch {crossings::read_figures [file join $folder post.log]} figures]} {
        set garbled $figures
        set figures {}
    }
    set names [dict get $needed $deck]
    # post prints no ratio over a reference rise at or below zero, which the controller holds at code 0
    if {$deck eq "tone_step" && !([dict exists $figures ref_amp_rise_codes] && [dict get $figures ref_amp_rise_codes] <= 0)} {
        lappend names rise_ratio
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            set reason [lsearch -inline -glob $reasons "$name: *"]
            if {$reason eq ""} {
                set reason [lsearch -inline -glob $reasons "$deck: *"]
            }
            if {$reason eq ""} {
                set reason $garbled
            }
            error [expr {$reason eq "" ? "$deck: no $name" : "$deck: no $name ($reason)"}]
        }
    }
    if {$deck eq "lna_ac"} {
        # gain from the source's available voltage, half its 1 V EMF, which sees the board too
        set ac [measure::read_table [file join $folder lna_ac.ac.dat]]
        set index [measure::point_at [measure::column $ac frequency] $tone]
        set output [lindex [measure::complex_column $ac v(rfout)] $index]
        dict set figures source_gain_db [measure::db20 [expr {[measure::cabs $output] / 0.5}]]
    }
    return $figures
}

# The figures of both decks of one part.
proc detune::read_run {folder} {
    variable decks
    set figures [dict create]
    foreach deck $decks {
        set figures [dict merge $figures [read_deck [file join $folder $deck] $deck]]
    }
    return $figures
}

# Every run below a signoff run folder, as corner to part to {figures DICT} or {miss REASON}. The
# healthy part must be there at every corner; a fault that failed is a miss.
proc detune::collect {out} {
    variable corners
    variable set
    set results [dict create]
    foreach corner [concat $corners [field_references]] {
        set folder [file join $out spec detune $corner]
        if {![file isdirectory $folder]} {
            error "no runs at $corner in $out"
        }
        if {[catch {read_run [file join $folder healthy]} figures]} {
            error "$corner: the healthy part: $figures"
        }
        dict set results $corner healthy [list figures $figures]
        if {$corner ni $corners} {
            continue
        }
        foreach fault $set {
            set name [lindex $fault 0]
            if {[catch {read_run [file join $folder $name]} figures]} {
                dict set results $corner $name [list miss $figures]
            } else {
                dict set results $corner $name [list figures $figures]
            }
        }
    }
    return $results
}

# JUDGING

# The field references that are no fault corner, in their order.
proc detune::field_references {} {
    variable corners
    variable references
    set found {}
    foreach corner [dict values $references] {
        if {$corner ni $corners && $corner ni $found} {
            lappend found $corner
        }
    }
    return $found
}

proc detune::healthy {results corner} {
    if {![dict exists $results $corner healthy] || [lindex [dict get $results $corner healthy] 0] ne "figures"} {
        error "no healthy run at $corner"
    }
    lindex [dict get $results $corner healthy] 1
}

# One row a part and corner, judged in both modes. The loss is the healthy part's gain less the
# faulted one's, from the pad for the chip and from the source for the board, whose coil the pad
# gain cannot see. kinds maps each fault to its kind.
proc detune::rows {results codes kinds} {
    variable corners
    variable references
    set rows {}
    foreach corner $corners {
        if {![dict exists $results $corner]} {
            error "no runs at $corner"
        }
        set reference [dict get $references $corner]
        if {![dict exists $results $reference]} {
            error "no runs at $reference, the field reference of $corner"
        }
        set own [dict get [judge::reading [healthy $results $reference]] ratio]
        set healthy [healthy $results $corner]
        foreach {name kind} [list healthy healthy {*}$kinds] {
            set row [dict create fault $name kind $kind corner $corner]
            if {![dict exists $results $corner $name]} {
                lappend rows [dict merge $row [dict create miss "no run"]]
                continue
            }
            lassign [dict get $results $corner $name] state figures
            if {$state ne "figures"} {
                lappend rows [dict merge $row [dict create miss $figures]]
                continue
            }
            set reading [judge::reading $figures]
            set loss [expr {[dict get $healthy gain_db] - [dict get $figures gain_db]}]
            set source_loss [expr {[dict get $healthy source_gain_db] - [dict get $figures source_gain_db]}]
            dict set row loss $loss
            dict set row source_loss $source_loss
            dict set row judged [expr {$kind eq "board" ? $source_loss : $loss}]
            dict set row ratio [dict get $reading ratio]
            dict set row production [judge::verdict $reading $codes production]
            dict set row field [judge::verdict $reading $codes field $own]
            lappend rows $row
        }
    }
    foreach corner [field_references] {
        set reading [judge::reading [healthy $results $corner]]
        lappend rows [dict create fault healthy kind healthy corner $corner loss 0.0 source_loss 0.0 judged 0.0 \
            ratio [dict get $reading ratio] production [judge::verdict $reading $codes production] \
            field [judge::verdict $reading $codes field [dict get $reading ratio]]]
    }
    return $rows
}

# The smallest loss that a mode flags and the largest that it passes at one corner, over the chip
# and board faults that lose gain; empty where there is none.
proc detune::limits {rows corner mode} {
    set flagged ""
    set passed ""
    foreach row $rows {
        if {[dict get $row corner] ne $corner || [dict get $row kind] ni {chip board} || [dict exists $row miss]} {
            continue
        }
        set loss [dict get $row judged]
        if {$loss <= 0.0} {
            continue
        }
        if {[llength [dict get $row $mode]] > 0} {
            if {$flagged eq "" || $loss < $flagged} {
                set flagged $loss
            }
        } elseif {$passed eq "" || $loss > $passed} {
            set passed $loss
        }
    }
    list $flagged $passed
}

# The listed misses, as {fault corner text}: a run without figures, a part that loses the aim or more
# and passes, a broken sensor or tone path that passes, and a healthy part that is flagged.
proc detune::misses {rows} {
    variable aims
    set misses {}
    foreach row $rows {
        set name [dict get $row fault]
        set corner [dict get $row corner]
        if {[dict exists $row miss]} {
            lappend misses [list $name $corner "no result ([dict get $row miss])"]
            continue
        }
        foreach {mode aim} $aims {
            set flags [dict get $row $mode]
            switch -- [dict get $row kind] {
                healthy {
                    if {[llength $flags] > 0} {
                        lappend misses [list $name $corner "the healthy part reads [join $flags {, }] in $mode"]
                    }
                }
                sensor {
                    if {[llength $flags] == 0} {
                        lappend misses [list $name $corner "a broken sensor or tone path passes $mode"]
                    }
                }
                default {
                    if {[llength $flags] == 0 && [dict get $row judged] >= $aim} {
                        lappend misses [list $name $corner [format "loses %.2f dB and passes %s" [dict get $row judged] $mode]]
                    }
                }
            }
        }
    }
    return $misses
}

# DOCUMENT

proc detune::verdict_text {flags} {
    expr {[llength $flags] == 0 ? "pass" : [join $flags ", "]}
}

# Losses to two places, without a minus sign on a rounded zero.
proc detune::loss_text {value} {
    if {$value eq ""} {
        return none
    }
    set text [format %.2f $value]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

# One fault's edits as the lines that it puts in place.
proc detune::edit_text {edits} {
    set parts {}
    foreach edit $edits {
        lassign $edit source old new
        set file [expr {$source eq "envdet_rfout" ? "envdet.sp (a copy of envdet for the RFOUT detector)" : [dict get {
            lna lna.sp isense isense.sp envdet envdet.sp coil coil.sp crestsense crestsense.sp board board.sp adc adc.sp} $source]}]
        if {$new eq "* $old"} {
            lappend parts "$file: `$old` removed"
        } else {
            lappend parts "$file: `[join [split $new "\n"] {`, `}]`"
        }
    }
    join $parts "; "
}

proc detune::document {rows codes out} {
    variable corners
    variable references
    variable aims
    variable run_command
    variable set
    set lines {}
    lappend lines "<!-- Generated by bist/detune.tcl (tclsh bist/detune.tcl read $out doc/detune.md) from the runs in $out; do not edit. -->"
    lappend lines "# Parametric faults" ""
    lappend lines "We judge a set of parametric faults of our own through both window sets of the controller, with" \
        "each fault's gain loss beside its verdicts. Each fault is an edit of a copy of the leaves or of the" \
        "board, never a switch in the product. The runs were made by" "" "    $run_command" "" \
        "and this file by `tclsh bist/detune.tcl read $out doc/detune.md`. The LNA leaf runs as drawn, its" \
        "rejoined extraction (build/rejoined/lna.spice) with each capacitor and resistor under its schematic" \
        "line, because the windows come from the drawn circuit and the schematic leaves out the input's" \
        "layout capacitance that Lg is centred on (its healthy ratio reads about 3 dB low). The sensors and" \
        "the top are the schematic, and the bench edits copies of them and of bench/board.sp whatever" \
        "netlist the configuration names." ""
    lappend lines "Each part runs tone_step, with the ADC's track phases off since no settling is read, and lna_ac" \
        "at [join [lrange $corners 0 end-1] {, }] and [lindex $corners end]. The healthy part also runs at the" \
        "field references, the same process and passives at 27 C and 1.2 V." ""
    set pairs {}
    foreach reference [lsort -unique [dict values $references]] {
        set served [lmap {corner of} $references {expr {$of eq $reference ? $corner : [continue]}}]
        lappend pairs "$reference for [join $served { and }]"
    }
    lappend lines "- Production judges the ratio code against the production window." \
        "- Field judges it against the part's own reading, the healthy part's ratio code at its field" \
        "  reference ([join $pairs {, }])."
    lappend lines "- The loss is the healthy part's lna_ac gain_db less the faulted part's at the same corner. A board" \
        "  fault leaves the pad gain alone, so its loss is taken from the source, as the gain to RFOUT from the" \
        "  source's available voltage. The table gives both." ""
    lappend lines "A run that did not converge or left a needed figure out is a miss with its reason, never a catch." ""

    lappend lines "## Windows" "" "The verdicts use the codes of rtl/bist_windows.svh as this step read them." ""
    lappend lines "| Code | Value |" "|---|---|"
    foreach name $judge::names {
        lappend lines "| $name | [dict get $codes $name] |"
    }
    lappend lines ""

    lappend lines "## Thresholds" ""
    lappend lines "The figures below cover the chip and board faults that lose gain. A mode meets its aim at a corner" \
        "when no part that loses the aim or more passes it." ""
    lappend lines "| Corner | Mode | Aim (dB) | Smallest loss flagged (dB) | Largest loss passed (dB) |" "|---|---|---|---|---|"
    foreach corner $corners {
        foreach {mode aim} $aims {
            lassign [limits $rows $corner $mode] flagged passed
            lappend lines "| $corner | $mode | [format %.0f $aim] | [loss_text $flagged] | [loss_text $passed] |"
        }
    }
    lappend lines ""

    lappend lines "## Misses" ""
    set misses [misses $rows]
    if {[llength $misses] == 0} {
        lappend lines "None." ""
    } else {
        lappend lines "A listed miss stays in the set and does not fail the step." ""
        foreach miss $misses {
            lassign $miss name corner text
            lappend lines "- $name at $corner: $text"
        }
        lappend lines ""
    }

    lappend lines "## Fault set" ""
    lappend lines "| Fault | Kind | Edit |" "|---|---|---|"
    foreach fault $set {
        lassign $fault name kind edits
        lappend lines "| $name | $kind | [edit_text $edits] |"
    }
    lappend lines ""

    lappend lines "## Runs" ""
    lappend lines "| Fault | Corner | Loss (dB) | Loss from the source (dB) | Ratio code | Production | Field |" \
        "|---|---|---|---|---|---|---|"
    foreach name [list healthy {*}[lmap fault $set {lindex $fault 0}]] {
        foreach row $rows {
            if {[dict get $row fault] ne $name} {
                continue
            }
            set corner [dict get $row corner]
            if {[dict exists $row miss]} {
                lappend lines "| $name | $corner | | | | no result | no result |"
                continue
            }
            lappend lines [format "| %s | %s | %s | %s | %d | %s | %s |" $name $corner [loss_text [dict get $row loss]] \
                [loss_text [dict get $row source_loss]] [dict get $row ratio] [verdict_text [dict get $row production]] \
                [verdict_text [dict get $row field]]]
        }
    }
    return "[join $lines \n]\n"
}

proc detune::read_step {out path} {
    variable root
    variable set
    set codes [judge::read_windows [runs::read_file [file join $root rtl bist_windows.svh]]]
    set kinds {}
    foreach fault $set {
        lappend kinds [lindex $fault 0] [lindex $fault 1]
    }
    set rows [rows [collect $out] $codes $kinds]
    runs::write_file $path [document $rows $codes $out]
    foreach miss [misses $rows] {
        lassign $miss name corner text
        puts "miss $name at $corner: $text"
    }
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "read"} {
        if {[llength $argv] != 3} {
            puts stderr "usage: tclsh bist/detune.tcl read OUT DOCUMENT"
            exit 2
        }
        set script {detune::read_step [lindex $argv 1] [lindex $argv 2]}
    } elseif {[llength $argv] == 0} {
        set script detune::run_corner
    } else {
        puts stderr "usage: tclsh bist/detune.tcl (in a signoff command bench) or tclsh bist/detune.tcl read OUT DOCUMENT"
        exit 2
    }
    if {[catch $script message]} {
        puts stderr "detune: $message"
        exit 1
    }
}
