package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bist judge.tcl]

set codes {VCS_LO_RESET 300 VCS_HI_RESET 500 VED_QUIET_MAX 420 AGREE_CODES 4 GUARD_CODES 3
    REF_RISE_MIN_RESET 100 RATIO_LO_RESET 200 RATIO_HI_RESET 300 FIELD_LO_RESET 230 FIELD_HI_RESET 282
    NOREF_LO_RESET 100 NOREF_HI_RESET 600}

# tone_step's figures of a part: Vcs, the tone-off raw level, both amplified rises in codes
proc part {vcs raw rise reference} {
    dict create vcs_off_v $vcs ved_off_v $raw amp_rise_codes $rise ref_amp_rise_codes $reference
}

proc flags {vcs raw rise reference {mode production} {own ""}} {
    judge::verdict [judge::reading [part $vcs $raw $rise $reference]] $::codes $mode $own
}

# READING

test reading-codes {codes of each figure, and the ratio of the rises scaled by 256} -body {
    set reading [judge::reading [part 0.40 0.37 150.0 200.0]]
    list [dict get $reading vcs] [dict get $reading raw] [dict get $reading ratio]
} -result {410 379 192}

test reading-ratio-order {the ratio is rise over reference, not the other way} -body {
    list [judge::ratio_code 300.0 200.0] [judge::ratio_code 200.0 300.0]
} -result {384 171}

test reading-ratio-held {a ratio beyond the top code is held there, a missing reference reads 0} -body {
    list [judge::ratio_code 900.0 100.0] [judge::ratio_code 50.0 0.0] [judge::ratio_code -20.0 100.0]
} -result {1023 0 0}

test reading-missing {a run without a rise fails} -body {
    judge::reading [dict create vcs_off_v 0.4 ved_off_v 0.37 amp_rise_codes 150.0]
} -returnCodes error -result {the run has no ref_amp_rise_codes}

# PRODUCTION

test production-pass {a part inside every window passes} -body {
    flags 0.40 0.37 250.0 250.0
} -result {}

test production-edges {the ratio window holds its edges, codes 200 and 300, and no code beyond} -body {
    list [flags 0.40 0.37 [expr {199.0 / 256 * 200}] 200.0] [flags 0.40 0.37 [expr {200.0 / 256 * 200}] 200.0] \
        [flags 0.40 0.37 [expr {300.0 / 256 * 200}] 200.0] [flags 0.40 0.37 [expr {301.0 / 256 * 200}] 200.0]
} -result {detuned {} {} detuned}

test production-current {Vcs below and above its window, in both orders of the edges} -body {
    list [flags 0.25 0.37 250.0 250.0] [flags 0.55 0.37 250.0 250.0] \
        [flags [expr {300 / 1024.0}] 0.37 250.0 250.0] [flags [expr {299 / 1024.0}] 0.37 250.0 250.0]
} -result {dead overcurrent {} dead}

test production-dead-not-detuned {a dead amplifier with no rise is dead, not detuned} -body {
    flags 0.05 0.37 0.0 250.0
} -result {dead}

test production-no-tone {a reference rise below its bound is no_tone, never detuned} -body {
    list [flags 0.40 0.37 10.0 99.0] [flags 0.40 0.37 100.0 100.0]
} -result {no_tone {}}

test production-quiet {a tone-off raw level above the quiet limit is inconclusive} -body {
    flags 0.40 0.45 0.0 250.0
} -result {inconclusive}

# FIELD

test field-bounds {the field window scales with the stored reading: 230/256 and 282/256 of it} -body {
    judge::bounds $codes field 256
} -result {58880 72192}

test field-judged {against a stored 256, codes 230 and 282 pass and 229 and 283 are detuned} -body {
    lmap code {229 230 282 283} {flags 0.40 0.37 [expr {$code / 256.0 * 200}] 200.0 field 256}
} -result {detuned {} {} detuned}

test field-own-differs {the same reading passes against its own stored code and fails against another} -body {
    list [flags 0.40 0.37 [expr {150.0 / 256 * 200}] 200.0 field 150] [flags 0.40 0.37 [expr {150.0 / 256 * 200}] 200.0 field 256]
} -result {{} detuned}

test field-no-reference {a stored 0, 1023 or none is judged against the widened window, never against zero} -body {
    set reading [judge::reading [part 0.40 0.37 [expr {90.0 / 256 * 200}] 200.0]]
    list [judge::bounds $codes field 0] [judge::bounds $codes field 1023] [judge::bounds $codes field ""] \
        [judge::verdict $reading $codes field 0] [flags 0.40 0.37 [expr {500.0 / 256 * 200}] 200.0 field 1023]
} -result {{25600 153600} {25600 153600} {25600 153600} detuned {}}

# WINDOWS

test read-windows {the reset codes are read from the generated header; a missing one fails} -body {
    set header ""
    foreach name $judge::names {
        append header "localparam logic \[9:0\] $name = 10'd[dict get $codes $name];\n"
    }
    set read [judge::read_windows $header]
    list [dict get $read RATIO_LO_RESET] [dict get $read NOREF_HI_RESET] \
        [catch {judge::read_windows [string map {FIELD_HI_RESET FIELD_HIGH} $header]} message] $message
} -result {200 600 1 {the windows have no FIELD_HI_RESET}}

test mode-unknown {a mode that the controller has not fails} -body {
    judge::bounds $codes nokit ""
} -returnCodes error -result {no mode 'nokit'}

tcltest::cleanupTests
