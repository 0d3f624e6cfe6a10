package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bist detune.tcl]

set scratch [file join [tcltest::temporaryDirectory] detune-[pid]]
file mkdir $scratch

set codes {VCS_LO_RESET 303 VCS_HI_RESET 514 VED_QUIET_MAX 460 AGREE_CODES 4 GUARD_CODES 3 REF_RISE_MIN_RESET 100
    RATIO_LO_RESET 180 RATIO_HI_RESET 300 FIELD_LO_RESET 230 FIELD_HI_RESET 282 NOREF_LO_RESET 90 NOREF_HI_RESET 600}

proc part {gain rise {reference 300.0} {vcs 0.40}} {
    dict create gain_db $gain source_gain_db [expr {$gain - 1.0}] vcs_off_v $vcs ved_off_v 0.37 \
        amp_rise_codes $rise ref_amp_rise_codes $reference rise_ratio [expr {$rise / $reference}]
}

# Every corner of the set with the same healthy part (ratio code 205) and the given faults.
proc results {faults} {
    set results [dict create]
    foreach corner {tt slow_cold slow_hot fast_cold} {
        dict set results $corner healthy [list figures [part 17.0 240.0]]
        foreach {name outcome} $faults {
            dict set results $corner $name $outcome
        }
    }
    foreach corner {ss_typical ff_typical} {
        dict set results $corner healthy [list figures [part 17.0 240.0]]
    }
    return $results
}

proc row {rows name corner} {
    foreach row $rows {
        if {[dict get $row fault] eq $name && [dict get $row corner] eq $corner} {
            return $row
        }
    }
    error "no row $name at $corner"
}

proc write_run {folder deck figures {errors ""} {status 0}} {
    set run [file join $folder $deck]
    file mkdir $run
    runs::write_file [file join $run status] "$status\n"
    runs::write_file [file join $run run.log] "Note: Simulation executed from .control section\n"
    runs::write_file [file join $run post.log] [join [lmap {name value} $figures {set value "$name = $value"}] "\n"]
    runs::write_file [file join $run post.err] $errors
    if {$deck eq "lna_ac"} {
        # |v(rfout)| = 5 at 2.44 GHz, 20 dB over the source's 0.5 V
        runs::write_file [file join $run lna_ac.ac.dat] " frequency v(rfin) v(rfin) v(rfout) v(rfout) v(board) v(board)\n\
            2.40e9 0.5 0.0 1.0 0.0 0.5 0.0\n 2.44e9 0.5 0.0 3.0 -4.0 0.5 0.0\n"
    }
}

set tone_figures {vcs_off_v 0.39 ved_off_v 0.375 amp_rise_codes 212.38 ref_amp_rise_codes 318.61 rise_ratio 0.6666}

# FAULT SET

test set-size {at least ten faults, with two or more broken sensors or tone paths} -body {
    list [expr {[llength $detune::set] >= 10}] [expr {[llength [lsearch -all -index 1 $detune::set sensor]] >= 2}] \
        [expr {[llength [lsearch -all -index 1 $detune::set board]] >= 1}]
} -result {1 1 1}

test set-applies {every fault's edits apply once to the checked-in sources, with the LNA as drawn (make rejoin), and change them} -body {
    set texts [dict create]
    foreach {name path} $detune::sources {
        dict set texts $name [runs::read_file [file join $root $path]]
    }
    dict set texts lna [faults::drawn_leaf [dict get $texts lna] [runs::read_file [file join $root $faults::drawn]] lna]
    set unchanged {}
    foreach fault $detune::set {
        lassign $fault name kind edits
        if {[detune::edit $texts $name $edits] eq $texts} {
            lappend unchanged $name
        }
    }
    set unchanged
} -result {}

# EDITS

test edit-once {an edit replaces its one occurrence} -body {
    dict get [detune::edit {lna "xa A B cap\nxb B C cap\n"} f {{lna {xb B C cap} {xb B C cap2}}}] lna
} -result "xa A B cap\nxb B C cap2\n"

test edit-absent {an edit whose text is not there fails} -body {
    detune::edit {lna "xa A B cap\n"} f {{lna {xb B C} {xb B D}}}
} -returnCodes error -result {f: 'xb B C' found 0 times in lna}

test edit-twice {an edit whose text is there twice fails} -body {
    detune::edit {lna "xa A B cap\nxa A B cap\n"} f {{lna {xa A B} {xa A C}}}
} -returnCodes error -result {f: 'xa A B' found 2 times in lna}

test edit-no-source {an edit of a source that is not there fails} -body {
    detune::edit {lna "xa A B cap\n"} f {{board {xa} {xb}}}
} -returnCodes error -result {f: no source board}

set envdet ".subckt envdet IN OUT\nxmfollower VDD IN OUT VSS nmos\n.ends envdet\n"
set top "xenvdet RFOUT VED envdet\nxrefdet REFIN VEDREF envdet\n"

test edit-rfout-copy {the RFOUT detector's fault sits in its own copy, and refdet keeps the leaf} -body {
    set edited [detune::edit [dict create envdet $envdet crestsense $top] f {
        {crestsense {xenvdet RFOUT VED envdet} {xenvdet RFOUT VED envdet_rfout}}
        {envdet_rfout {xmfollower VDD IN} {xmfollower open IN}}}]
    list [dict get $edited crestsense] [dict get $edited envdet] [dict exists $edited envdet_rfout]
} -result [list "xenvdet RFOUT VED envdet_rfout\nxrefdet REFIN VEDREF envdet\n" \
    ".subckt envdet IN OUT\nxmfollower VDD IN OUT VSS nmos\n.ends envdet\n\n.subckt envdet_rfout IN OUT\nxmfollower open IN OUT VSS nmos\n.ends envdet_rfout\n" 0]

test edit-copy-unused {a copy of the detector that the top does not use fails} -body {
    detune::edit [dict create envdet $envdet crestsense $top] f {{envdet_rfout {xmfollower VDD IN} {xmfollower open IN}}}
} -returnCodes error -result {f: the RFOUT detector's copy is not used}

# RUN DECKS

test prepare-decks {both decks run on the folder's copies, tone_step without its track phases or KLU} -body {
    set texts [dict create]
    foreach {name path} $detune::sources {
        dict set texts $name [runs::read_file [file join $root $path]]
    }
    set found {}
    foreach deck {tone_step lna_ac} {
        set folder [file join $scratch prepare $deck]
        detune::prepare $folder $texts $deck [runs::read_file [file join $root bench $deck.sp]] /tmp/header.spice
        set text [runs::read_file [file join $folder run.sp]]
        lappend found [regexp "\n.include $folder/board.sp\n" $text] [regexp {bench/board.sp} $text] \
            [regexp -line {^\.param adc_settling=1$} $text] [regexp "\n.include /tmp/header.spice\n" $text] \
            [regexp -line {klu} $text]
    }
    lappend found [regexp -line "^.include $folder/adc.sp$" [runs::read_file [file join $folder board.sp]]]
} -result {1 0 0 1 0 1 0 0 1 0 1}

test prepare-no-klu {a tone_step deck without its KLU line fails} -body {
    set texts [dict create]
    foreach {name path} $detune::sources {
        dict set texts $name [runs::read_file [file join $root $path]]
    }
    set bench [string map {".options klu\n" ""} [runs::read_file [file join $root bench tone_step.sp]]]
    detune::prepare [file join $scratch noklu] $texts tone_step $bench /tmp/header.spice
} -returnCodes error -result {the tone_step deck has no line '.options klu'}

test prepare-no-board {a deck that does not include the board fails} -body {
    detune::prepare [file join $scratch noboard] {lna {} isense {} envdet {} coil {} crestsense {} adc {} board ".include adc.sp\n"} \
        lna_ac "title\n.include spice/crestsense.sp\n.control\nset wr_singlescale\n.endc\n" /tmp/header.spice
} -returnCodes error -result {the lna_ac deck does not include bench/board.sp}

test names-corners {a fault corner runs the set, a field reference the healthy part alone, any other corner fails} -body {
    list [llength [detune::names slow_hot]] [detune::names ff_typical] [catch {detune::names nocorner} message] $message
} -result [list [expr {[llength $detune::set] + 1}] healthy 1 {no fault set at the corner nocorner}]

# RESULTS

test read-run {both decks' figures, with the gain from the source} -body {
    set folder [file join $scratch run_good]
    write_run $folder tone_step $tone_figures
    write_run $folder lna_ac {gain_db 16.8 s11_db -22.8 nf_db 2.07}
    set figures [detune::read_run $folder]
    list [dict get $figures gain_db] [format %.4f [dict get $figures source_gain_db]] [dict get $figures rise_ratio]
} -result {16.8 20.0000 0.6666}

test read-no-gain {a run without gain_db fails with post's reason} -body {
    set folder [file join $scratch run_nogain]
    write_run $folder tone_step $tone_figures
    write_run $folder lna_ac {s11_db -22.8} "gain_db: not measured: the sweep has no point at 2.44e9 Hz\n"
    detune::read_run $folder
} -returnCodes error -result {lna_ac: no gain_db (gain_db: not measured: the sweep has no point at 2.44e9 Hz)}

test read-no-ratio {a run without rise_ratio over a reference rise fails} -body {
    set folder [file join $scratch run_noratio]
    write_run $folder tone_step [dict remove $tone_figures rise_ratio]
    detune::read_deck [file join $folder tone_step] tone_step
} -returnCodes error -result {tone_step: no rise_ratio}

test read-no-reference {without a reference rise post prints no ratio, and the run still reads} -body {
    set folder [file join $scratch run_noreference]
    write_run $folder tone_step [dict replace [dict remove $tone_figures rise_ratio] ref_amp_rise_codes -0.02]
    dict get [judge::reading [detune::read_deck [file join $folder tone_step] tone_step]] ratio
} -result 0

test read-garbled {a garbled figure line fails as a missing figure} -body {
    set folder [file join $scratch run_garbled]
    write_run $folder lna_ac {gain_db 16.8}
    runs::write_file [file join $folder lna_ac post.log] "gain_db = 16.8\ns11_db = low\n"
    detune::read_deck [file join $folder lna_ac] lna_ac
} -returnCodes error -match glob -result {lna_ac: no gain_db (*'s11_db = low' is no figure)}

test read-ngspice-failed {a run whose ngspice failed or printed an error fails} -body {
    set folder [file join $scratch run_failed]
    write_run $folder lna_ac {gain_db 16.8} "" 1
    write_run $folder tone_step $tone_figures
    runs::write_file [file join $folder tone_step run.log] "doAnalyses: TRAN:  Timestep too small\n"
    list [catch {detune::read_deck [file join $folder lna_ac] lna_ac} first] $first \
        [catch {detune::read_deck [file join $folder tone_step] tone_step} second] $second
} -result {1 {lna_ac: ngspice exit 1} 1 {tone_step: ngspice: doAnalyses: TRAN:  Timestep too small}}

test read-not-run {a folder that never ran fails} -body {
    file mkdir [file join $scratch run_none tone_step]
    detune::read_run [file join $scratch run_none]
} -returnCodes error -result {tone_step did not run}

# Signoff's layout for a whole run: every corner with a healthy part, and one fault at the fault corners.
proc write_out {out {skip ""}} {
    foreach corner {tt slow_cold slow_hot fast_cold ss_typical ff_typical} {
        if {$corner eq $skip} {
            continue
        }
        set folder [file join $out spec detune $corner]
        write_run [file join $folder healthy] tone_step $::tone_figures
        write_run [file join $folder healthy] lna_ac {gain_db 16.8}
    }
}

test collect-miss {a fault corner's runs: the healthy part's figures, a fault that did not run as a miss} -body {
    set out [file join $scratch out_good]
    write_out $out
    set results [detune::collect $out]
    list [lindex [dict get $results tt healthy] 0] [dict get $results slow_hot ctrim_up_20] [dict keys [dict get $results ss_typical]]
} -result {figures {miss {tone_step did not run}} healthy}

test collect-no-healthy {a corner without a healthy run fails} -body {
    set out [file join $scratch out_nohealthy]
    write_out $out
    file delete -force [file join $out spec detune slow_cold healthy]
    detune::collect $out
} -returnCodes error -result {slow_cold: the healthy part: tone_step did not run}

test collect-no-reference {a missing reference corner fails} -body {
    set out [file join $scratch out_noreference]
    write_out $out ff_typical
    detune::collect $out
} -returnCodes error -match glob -result {no runs at ff_typical in *}

# JUDGING

test judge-known {a fault losing 5 dB at half the healthy ratio reads detuned in both modes, one losing 1 dB passes both} -body {
    set rows [detune::rows [results [list big [list figures [part 12.0 150.0]] small [list figures [part 16.0 225.0]]]] \
        $codes {big chip small chip}]
    set big [row $rows big slow_hot]
    set small [row $rows small slow_hot]
    list [format %.2f [dict get $big loss]] [dict get $big ratio] [dict get $big production] [dict get $big field] \
        [format %.2f [dict get $small loss]] [dict get $small ratio] [dict get $small production] [dict get $small field]
} -result {5.00 128 detuned detuned 1.00 192 {} {}}

test judge-modes-differ {a ratio code inside the production window but under its own reading's bound reads detuned in the field only} -body {
    set rows [detune::rows [results [list split [list figures [part 14.0 215.0]]]] $codes {split chip}]
    set split [row $rows split tt]
    list [dict get $split ratio] [dict get $split production] [dict get $split field]
} -result {183 {} detuned}

test judge-own-reference {the field reading of slow_cold is judged against ss_typical's healthy code} -body {
    set results [results [list low [list figures [part 14.0 215.0]]]]
    dict set results ss_typical healthy [list figures [part 17.0 210.0]]
    set rows [detune::rows $results $codes {low chip}]
    list [dict get [row $rows low slow_cold] field] [dict get [row $rows low tt] field] [dict get [row $rows healthy slow_cold] field]
} -result {{} detuned detuned}

test judge-board-loss {a board fault is judged on its loss from the source, a chip fault on its pad loss} -body {
    set board [dict replace [part 17.0 200.0] source_gain_db 11.0]
    set rows [detune::rows [results [list coil [list figures $board]]] $codes {coil board}]
    set coil [row $rows coil tt]
    list [format %.2f [dict get $coil loss]] [format %.2f [dict get $coil source_loss]] [format %.2f [dict get $coil judged]]
} -result {0.00 5.00 5.00}

test judge-miss-row {a fault without figures stays in the table as a miss} -body {
    set rows [detune::rows [results [list gone {miss {tone_step: ngspice exit 1}}]] $codes {gone chip}]
    dict get [row $rows gone fast_cold] miss
} -result {tone_step: ngspice exit 1}

test judge-no-healthy {a corner whose healthy part has no figures fails} -body {
    set results [results {}]
    dict set results slow_hot healthy {miss {tone_step did not run}}
    detune::rows $results $codes {}
} -returnCodes error -result {no healthy run at slow_hot}

test judge-no-reference {a fault corner without its field reference fails} -body {
    detune::rows [dict remove [results {}] ss_typical] $codes {}
} -returnCodes error -result {no runs at ss_typical, the field reference of slow_cold}

test judge-no-corner {a fault corner without runs fails} -body {
    detune::rows [dict remove [results {}] fast_cold] $codes {}
} -returnCodes error -result {no runs at fast_cold}

test judge-reference-rows {the field references stand in the table as healthy rows} -body {
    set rows [detune::rows [results {}] $codes {}]
    lmap row $rows {list [dict get $row fault] [dict get $row corner]}
} -result {{healthy tt} {healthy slow_cold} {healthy slow_hot} {healthy fast_cold} {healthy ss_typical} {healthy ff_typical}}

# THRESHOLDS

proc loss_row {name loss flagged {kind chip} {corner tt}} {
    dict create fault $name kind $kind corner $corner judged $loss production [expr {$flagged ? "detuned" : ""}] field ""
}

set unequal [list [loss_row a 2.0 1] [loss_row b 5.0 1] [loss_row c 1.0 0] [loss_row d 3.0 0] \
    [loss_row gain -2.0 1] [loss_row sensor 0.1 1 sensor] [loss_row other 0.5 1 chip slow_hot] [dict create fault gone kind chip corner tt miss x]]

test limits-both-orders {the smallest loss flagged and the largest passed, whatever the order} -body {
    list [detune::limits $unequal tt production] [detune::limits [lreverse $unequal] tt production] \
        [detune::limits $unequal tt field] [detune::limits $unequal slow_hot production] [detune::limits $unequal fast_cold production]
} -result {{2.0 3.0} {2.0 3.0} {{} 5.0} {0.5 {}} {{} {}}}

# MISSES

test misses-picked {a loss at the aim that passes, a sensor that passes, a healthy part flagged and a run without figures} -body {
    set rows [list \
        [dict create fault healthy kind healthy corner tt judged 0.0 production detuned field ""] \
        [dict create fault chip4 kind chip corner tt judged 4.0 production "" field detuned] \
        [dict create fault chip3 kind chip corner tt judged 3.5 production "" field ""] \
        [dict create fault chip2 kind chip corner tt judged 2.9 production "" field ""] \
        [dict create fault board kind board corner slow_hot judged 6.0 production dead field ""] \
        [dict create fault sensor kind sensor corner fast_cold judged 0.0 production no_tone field ""] \
        [dict create fault caught kind sensor corner tt judged 0.0 production detuned field detuned] \
        [dict create fault gone kind chip corner tt miss "tone_step: ngspice exit 1"]]
    detune::misses $rows
} -result {{healthy tt {the healthy part reads detuned in production}} {chip4 tt {loses 4.00 dB and passes production}}\
 {chip3 tt {loses 3.50 dB and passes field}} {board slow_hot {loses 6.00 dB and passes field}}\
 {sensor fast_cold {a broken sensor or tone path passes field}} {gone tt {no result (tone_step: ngspice exit 1)}}}

# DOCUMENT

test document-tables {the file names its commands and holds every run, the thresholds and the misses} -body {
    set rows [detune::rows [results [list ctrim_up_20 [list figures [part 12.0 150.0]]]] $codes {ctrim_up_20 chip}]
    set text [detune::document $rows $codes build/detune]
    list [string match "<!-- Generated by bist/detune.tcl*" $text] [string match "*$detune::run_command*" $text] \
        [regexp {\n\| ctrim_up_20 \| fast_cold \| 5\.00 \| 5\.00 \| 128 \| detuned \| detuned \|\n} $text] \
        [regexp {\n\| slow_cold \| field \| 3 \| 5\.00 \| none \|\n} $text] [regexp {\n- ctrim_up_20 at} $text]
} -result {1 1 1 1 0}

tcltest::cleanupTests
