package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bist faults.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set scratch [file join [tcltest::temporaryDirectory] faults-[pid]]
file mkdir $scratch

set text {.subckt other A B
xcother A B cap_cmim w=1u l=1u
.ends other
.subckt amp IN OUT BIAS VDD VSS
xmdiode BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; diode
xmain OUT IN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
xcin IN BIAS cap_cmim w=10u l=10u
xrload OUT VDD VSS rppd w=1u l=5u b=0
.ends amp
.subckt top A B
xl A B coil l=1n q=10
.ends top
}

# FAULT LIST

test devices-of-one-subckt {transistors and capacitors of the named subcircuit only, resistors left out} -body {
    faults::devices $text amp
} -result {{xmdiode {BIAS BIAS VSS VSS} sg13_lv_nmos} {xmain {OUT IN VSS VSS} sg13_lv_nmos} {xcin {IN BIAS} cap_cmim}}

test devices-coil {a coil has two terminals} -body {
    faults::devices $text top
} -result {{xl {A B} coil}}

test devices-none {a subcircuit with nothing to fault fails} -body {
    faults::devices $text missing
} -returnCodes error -match glob -result {no transistor*}

test fault-list-counts {four opens and six shorts a transistor, shorts on one net untestable} -body {
    lassign [faults::fault_list amp [faults::devices $text amp]] injected untestable
    list [llength $injected] [lmap entry $untestable {lindex $entry 0}] \
        [llength [lsearch -all -index 1 $injected open]] [llength [lsearch -all -index 1 $injected short]]
} -result {20 {xmdiode.short_d_g xmdiode.short_s_b xmain.short_s_b} 10 10}

# INJECTION

test inject-open {an open puts 100 Mohm in series with the named terminal only} -body {
    set fault [list xmain.open_g open amp xmain 1]
    set faulted [faults::inject $text $fault]
    list [regexp {\nxmain OUT IN_fault VSS VSS sg13_lv_nmos} $faulted] [regexp {\nrfault IN IN_fault 100meg} $faulted] \
        [regexp {\nxcin IN BIAS} $faulted]
} -result {1 1 1}

test inject-short {a short puts 1 ohm across the named pair} -body {
    set faulted [faults::inject $text [list xmain.short_d_s short amp xmain {0 2}]]
    list [regexp {\nrfault OUT VSS 1\n} $faulted] [regexp {\nxmain OUT IN VSS VSS} $faulted]
} -result {1 1}

test inject-missing {a fault on an instance that is not there fails} -body {
    faults::inject $text [list xgone.open_d open amp xgone 0]
} -returnCodes error -match glob -result {*found 0 times}

# DRAWN LEAF

set drawn {.subckt amp IN OUT BIAS VDD VSS
xmdiode BIAS BIAS VSS VSS sg13_lv_nmos ad=1p w=1u l=0.13u ng=1 m=1
xmain OUT IN VSS VSS sg13_lv_nmos ad=2p w=10u l=0.13u ng=4
X7 BIAS IN cap_cmim l=10u w=10u
X9 vdd OUT VSS rppd l=5u w=1u b=0
Cw1 IN VSS 1e-15
.ends amp
}

test drawn-leaf-names {a drawn capacitor is written as its schematic line, wiring stays} -body {
    set text [faults::drawn_leaf $text $drawn amp]
    list [lsearch -inline -glob [split $text "\n"] xcin*] [lsearch -inline -glob [split $text "\n"] Cw1*]
} -result {{xcin IN BIAS cap_cmim w=10u l=10u} {Cw1 IN VSS 1e-15}}

test drawn-leaf-resistor {a drawn resistor is found by its nets in either order and either case} -body {
    lsearch -inline -glob [split [faults::drawn_leaf $text $drawn amp] "\n"] xrload*
} -result {xrload OUT VDD VSS rppd w=1u l=5u b=0}

test drawn-leaf-transistor {a transistor keeps its drawn line} -body {
    lsearch -inline -glob [split [faults::drawn_leaf $text $drawn amp] "\n"] xmain*
} -result {xmain OUT IN VSS VSS sg13_lv_nmos ad=2p w=10u l=0.13u ng=4}

test drawn-leaf-missing {a schematic device that the drawn leaf lacks fails} -body {
    faults::drawn_leaf $text [string map {xmain xother} $drawn] amp
} -returnCodes error -result {xmain of the schematic is found 0 times in the drawn amp}

test drawn-leaf-twice {a capacitor drawn twice between the same nets fails} -body {
    faults::drawn_leaf $text [string map {"Cw1 IN VSS 1e-15" "X8 IN BIAS cap_cmim l=1u w=1u"} $drawn] amp
} -returnCodes error -result {xcin of the schematic is found 2 times in the drawn amp}

# RESULTS

test coverage-counts-misses {three caught of four is 75 %} -body {
    faults::coverage {a {caught dead} b {miss passes} c {caught detuned} d {caught overcurrent}}
} -result 75.0

test coverage-empty {no injected fault fails} -body {
    faults::coverage {}
} -returnCodes error -result {no fault was injected}

test highest-node {branch currents are left out of the highest node} -body {
    write_file $scratch/operating.dat " rfout vdd vsupply#branch\n 1.15 1.2 -5.0\n"
    faults::highest_node $scratch/operating.dat
} -result 1.2

test highest-node-garbled {a garbled operating point fails} -body {
    write_file $scratch/garbled.dat " rfout vdd\n 1.15 nan-ish\n"
    faults::highest_node $scratch/garbled.dat
} -returnCodes error -match glob -result {*is no number}

test outcome-failed-run {a run that exits non-zero is a miss} -body {
    faults::outcome $scratch 1 1.2
} -returnCodes error -result {ngspice failed}

test outcome-error-in-log {an error in the log is a miss even with exit 0} -body {
    file mkdir $scratch/errored
    write_file $scratch/errored/run.log "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    faults::outcome $scratch/errored 0 1.2
} -returnCodes error -match glob -result {ngspice: doAnalyses*}

test outcome-above-supply {a node beyond VDD + 0.5 V is a miss} -body {
    file mkdir $scratch/high
    write_file $scratch/high/run.log "ok\n"
    write_file $scratch/high/operating.dat " rfout iref\n 1.15 1.8\n"
    faults::outcome $scratch/high 0 1.2
} -returnCodes error -result {a node at 1.80 V}

# RUN DECKS

test deck-tone-step {the tone_step deck runs on the folder's copies, with its operating point written whole} -body {
    set channel [open [file join $root bench tone_step.sp]]
    set bench [read $channel]
    close $channel
    set lines [split [faults::deck $bench /tmp/header.spice /tmp/run] "\n"]
    list [lindex $lines 1] [lsearch -inline -glob $lines {.include /tmp/run/lna.sp}] \
        [expr {[lsearch $lines {set num_threads=1}] == [lsearch $lines .control] + 1}] \
        [expr {[lsearch $lines {wrdata operating.dat all}] < [lsearch -glob $lines {tran *}]}] \
        [lsearch -glob $lines {.include spice/*}] [lsearch -all -inline -glob $lines {.param adc_settling*}] \
        [lindex $lines 2] [lsearch -all -inline -glob $lines {tran *p 205n*}]
} -result {{.include /tmp/header.spice} {.include /tmp/run/lna.sp} 1 1 -1 {{.param adc_settling=0}} {.options klu method=trap} {{tran 10p 205n 0 10p}}}

test deck-tone-step-gear {tone_step asked for in full keeps the deck's Gear at 5 ps and its options, without the track phases} -body {
    set channel [open [file join $root bench tone_step.sp]]
    set bench [read $channel]
    close $channel
    set lines [split [faults::deck $bench /tmp/header.spice /tmp/run tone_step 0] "\n"]
    list [lsearch -all -inline -glob $lines {.option*}] [lsearch -all -inline -glob $lines {tran *p 205n*}] \
        [lsearch -all -inline -glob $lines {.param adc_settling*}]
} -result {{{.options klu}} {{tran 5p 205n 0 5p}} {{.param adc_settling=0}}}

test deck-other-bench {a deck other than tone_step keeps its own method and step} -body {
    set lines [split [faults::deck "title\n.include spice/crestsense.sp\n.control\nset wr_singlescale\nac lin 1 1 1\n.endc\n" /tmp/header.spice /tmp/run lna_ac] "\n"]
    list [lindex $lines 2] [lsearch -glob $lines {.options*}]
} -result {{.include /tmp/run/crestsense.sp} -1}

test deck-no-settling-switch {a deck without its switch for the ADC's track phases fails} -body {
    faults::deck "title\n.include spice/crestsense.sp\n.control\nset wr_singlescale\n.endc\n" /tmp/header.spice /tmp/run
} -returnCodes error -result {the tone_step deck has no line '.param adc_settling=1'}

test deck-no-include {a deck that does not include the top fails} -body {
    faults::deck "title\n.include spice/other.sp\n.control\nset wr_singlescale\n.endc\n" /tmp/header.spice /tmp/run
} -returnCodes error -result {the tone_step deck does not include spice/crestsense.sp}

# A tone_step table at 10 ps steps with the tone on from 40 ns (a tenth of it until 55 ns), no settling
# run, VEDRAW rising by 30 mV and both followers' current as given.
proc write_tone_table {folder follower} {
    file mkdir $folder
    set w [expr {2 * acos(-1) * 2.44e9}]
    set text " time v(ved) v(vedref) v(vedraw) refraw ref ref_ref v(vcs) v(rfin) v(board) i(vsource) v(rfout)"
    append text " m2_gate m2_vth follower_ids ref_follower_ids\n"
    for {set k 0} {$k <= 20500} {incr k} {
        set t [expr {$k * 10e-12}]
        set tone [expr {$k <= 4000 ? 0.0 : ($k <= 5500 ? 0.1 : 1.0)}]
        set board [expr {0.01 * $tone * sin($w * $t)}]
        set raw [expr {$k > 5500 ? 0.40 : 0.37}]
        set amplified [expr {0.15 + 8.0 * ($raw - 0.37)}]
        append text [format " %.9e %.9e %.9e %.9e %.9e 0.149 0.149 %.9e %.9e %.9e %.9e %.9e 1.14 0.5 %.9e %.9e\n" $t \
            $amplified $amplified $raw $raw 0.40 [expr {0.025 * $tone * sin($w * $t)}] $board [expr {$board / 50.0}] \
            [expr {1.09 - 0.2 * $tone * sin($w * $t)}] $follower $follower]
    }
    write_file $folder/tone_step.tran.dat $text
}

test read-post-unjudged {a margin that the windows never judge may fail without voiding the run} -body {
    write_tone_table $scratch/no_follower 0.0
    set figures [faults::read_post $scratch/no_follower {tone_rise_mv vcs_off_v ved_off_v}]
    list [format %.1f [dict get $figures tone_rise_mv]] [dict get $figures vcs_off_v] [dict exists $figures follower_margin_pct]
} -result {30.0 0.40000 0}

test read-post-judged {a run without a judged figure is a miss, with post's reason} -body {
    file mkdir $scratch/no_table
    faults::read_post $scratch/no_table {tone_rise_mv vcs_off_v ved_off_v}
} -returnCodes error -match glob -result {no tone_rise_mv (tone_step: no table *)}

test read-post-own-reason {a missing figure names its own reason, not the first one printed} -body {
    set folder $scratch/no_current
    write_tone_table $folder 1e-4
    set channel [open $folder/tone_step.tran.dat]
    set text [string map {i(vsource) i(other)} [read $channel]]
    close $channel
    write_file $folder/tone_step.tran.dat $text
    faults::read_post $folder {vcs_off_v emission_dbm}
} -returnCodes error -result {no emission_dbm (emission_dbm: not measured: the table has no column i(vsource))}

tcltest::cleanupTests
