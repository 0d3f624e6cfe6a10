package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bist windows.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run {vcs ved rise reference} {
    dict create vcs_off_v $vcs vcs_on_v [expr {$vcs + 0.001}] ved_off_v $ved amp_rise_codes $rise \
        ref_amp_rise_codes $reference rise_ratio [expr {double($rise) / $reference}] pedestal_v 0.15 ref_pedestal_v 0.15
}

proc reverse_pairs {pairs} {
    set reversed {}
    foreach {value name} [lreverse $pairs] {
        lappend reversed $name $value
    }
    return $reversed
}

# Samples with a known fit: rises 196 and 204 about 200 give sigma 4 (n-1), ratios 0.78 and 0.82.
proc samples {} {
    set runs {}
    foreach index {1 2 3 4} vcs {0.39 0.41 0.39 0.41} rise {196 204 196 204} {
        lappend runs tt_sample_$index [run $vcs 0.37 $rise 250.0]
    }
    return $runs
}

# Samples at a crossing: rises of low and high alternating over a fixed reference.
proc end_samples {corner low high reference} {
    set runs {}
    foreach index {1 2 3 4} rise [list $low $high $low $high] {
        lappend runs ${corner}_adc_settling_0_sample_$index [run 0.40 0.37 $rise $reference]
    }
    return $runs
}

# The ratio reads lowest at slow_hot (160/240) and highest at fast_cold (240/250) of the healthy runs.
proc sets {} {
    dict create \
        corners [list tt [run 0.40 0.37 200.0 250.0] slow_hot [run 0.35 0.39 160.0 240.0] fast_cold [run 0.44 0.36 240.0 250.0]] \
        tone [list tt_tone_peak_0.2104 [run 0.40 0.37 180.0 230.0] tt_tone_peak_0.2971 [run 0.40 0.37 220.0 270.0] \
            slow_hot_tone_peak_0.2104 [run 0.35 0.39 144.0 220.0] slow_hot_tone_peak_0.2971 [run 0.35 0.39 176.0 260.0] \
            fast_cold_tone_peak_0.2104 [run 0.44 0.36 216.0 230.0] fast_cold_tone_peak_0.2971 [run 0.44 0.36 264.0 270.0]] \
        vswr [list tt_vswr_2.0_vswr_phase_0.0 [run 0.40 0.37 100.0 250.0] tt_vswr_2.0_vswr_phase_180.0 [run 0.40 0.37 300.0 250.0]] \
        field [list tt_hot [run 0.42 0.38 190.0 250.0] tt_cold [run 0.38 0.36 210.0 250.0]] \
        schematic [list tt [run 0.40 0.37 200.0 250.0]] \
        mismatch [samples] \
        spread [concat [end_samples slow_hot 156.0 164.0 240.0] [end_samples fast_cold 236.0 244.0 250.0]] \
        noise [list tt {0.0 0.0 0.0 0.0} slow_hot {0.0 0.0 0.0 0.0} fast_cold {0.0 0.0 0.0 0.0}]
}

# The windows' tests below take noiseless readings unless they set a budget of their own.
set windows::noise_mv 0.0

set windows::field {tt {tt_hot tt_cold}}
set windows::ends {slow_hot fast_cold}

# STATISTICS

test fit-known {1 to 5 fit a mean of 3 and a sigma of sqrt(2.5)} -body {
    lassign [windows::fit {1 2 3 4 5}] mean sigma
    list [near $mean 3.0 1e-12] [near $sigma [expr {sqrt(2.5)}] 1e-12]
} -result {1 1}

test fit-order {the fit does not depend on the samples' order} -body {
    expr {[windows::fit {5 1 4 2 3}] eq [windows::fit {1 2 3 4 5}]}
} -result 1

test tails-known {1, 3 and 5 have sigma 2, so 4.5 sigma ends at -6 and 12} -body {
    windows::tails {1 3 5}
} -result {-6.0 12.0}

test tails-not-extremes {the ends lie far beyond the samples' extremes} -body {
    lassign [windows::tails {0.39 0.41 0.39 0.41}] low high
    list [near $low [expr {0.40 - 4.5 * 0.02 / sqrt(3)}] 1e-12] [near $high [expr {0.40 + 4.5 * 0.02 / sqrt(3)}] 1e-12]
} -result {1 1}

test fit-one {a single sample has no spread and fails} -body {
    windows::fit {0.4}
} -returnCodes error -result {a fit needs two values or more, not 1}

test fit-garbled {a sample that is no number fails} -body {
    windows::fit {0.4 n/a}
} -returnCodes error -result {'n/a' is no number}

# SPREAD

test extremes-order {the least and most are found in either order} -body {
    set runs [list a [dict create x 2.0] b [dict create x 5.0]]
    list [windows::extremes $runs x] [windows::extremes [reverse_pairs $runs] x]
} -result {{2.0 5.0} {2.0 5.0}}

test extremes-empty {a set with no run fails} -body {
    windows::extremes {} x
} -returnCodes error -result {no run holds x}

test scale-both-orders {the worst fall and growth against a run, either order} -body {
    set runs [list low [dict create x 80.0] high [dict create x 125.0]]
    list [windows::scale $runs [dict create x 100.0] x] [windows::scale [reverse_pairs $runs] [dict create x 100.0] x]
} -result {{0.8 1.25} {0.8 1.25}}

test scale-one-side {a set above its run keeps a fall of one} -body {
    windows::scale [list a [dict create x 110.0]] [dict create x 100.0] x
} -result {1.0 1.1}

test shift-both-orders {the worst shift down and up against a run, either order} -body {
    set runs [list a [dict create x 0.38] b [dict create x 0.43]]
    set forward [windows::shift $runs [dict create x 0.40] x]
    set backward [windows::shift [reverse_pairs $runs] [dict create x 0.40] x]
    list [near [lindex $forward 0] -0.02 1e-12] [near [lindex $forward 1] 0.03 1e-12] [expr {$forward eq $backward}]
} -result {1 1 1}

test mismatch-scale-known {rises of sigma 4 about 200 scale by 1 -+ 4.5*4/200} -body {
    lassign [windows::mismatch_scale [samples] [dict create amp_rise_codes 200.0] amp_rise_codes] fall grow
    set sigma [expr {8 / sqrt(3)}]
    list [near $fall [expr {1 - 4.5 * $sigma / 200}] 1e-12] [near $grow [expr {1 + 4.5 * $sigma / 200}] 1e-12]
} -result {1 1}

test mismatch-shift-offset {the fitted mean's offset from the nominal run moves both ends} -body {
    lassign [windows::mismatch_shift [samples] [dict create vcs_off_v 0.39] vcs_off_v] down up
    set spread [expr {4.5 * 0.02 / sqrt(3)}]
    list [near $down [expr {0.01 - $spread}] 1e-12] [near $up [expr {0.01 + $spread}] 1e-12]
} -result {1 1}

test level-change-both-orders {the tone's range moves the ratio end to end, either order} -body {
    set tone [list low [dict create rise_ratio 0.78] high [dict create rise_ratio 0.82]]
    set typical [dict create rise_ratio 0.80]
    list [windows::level_change $tone $typical rise_ratio] [windows::level_change [reverse_pairs $tone] $typical rise_ratio]
} -result [list [list [expr {0.78 / 0.82}] [expr {0.82 / 0.78}]] [list [expr {0.78 / 0.82}] [expr {0.82 / 0.78}]]]

test level-change-empty {a tone set with no run fails} -body {
    windows::level_change {} [dict create rise_ratio 0.8] rise_ratio
} -returnCodes error -result {no run holds rise_ratio}

# FIELD

test field-two-runs {a corner at 0.76 against its reference at 0.80 changes by 0.95} -body {
    set runs [list ref [dict create rise_ratio 0.80] hot [dict create rise_ratio 0.76]]
    windows::field_change $runs {ref hot}
} -result {0.95 1.0 hot {}}

test field-worst-process {the worst change over the processes, in either order} -body {
    set runs [list a [dict create rise_ratio 0.80] a_hot [dict create rise_ratio 0.76] a_cold [dict create rise_ratio 0.84] \
        b [dict create rise_ratio 1.00] b_hot [dict create rise_ratio 0.92] b_cold [dict create rise_ratio 1.02]]
    set forward [windows::field_change $runs {a {a_hot a_cold} b {b_hot b_cold}}]
    set backward [windows::field_change [reverse_pairs $runs] {b {b_cold b_hot} a {a_cold a_hot}}]
    lassign $forward low high low_at high_at
    list [format %.4f $low] [format %.4f $high] $low_at $high_at [expr {$forward eq $backward}]
} -result {0.9200 1.0500 b_hot a_cold 1}

test field-missing-reference {a process without its reference run fails} -body {
    windows::field_change [list hot [dict create rise_ratio 0.76]] {ref hot}
} -returnCodes error -result {no run at the field reference ref}

test field-missing-corner {a spread corner without a run fails} -body {
    windows::field_change [list ref [dict create rise_ratio 0.80]] {ref {hot cold}}
} -returnCodes error -result {no run at the field corner hot}

test field-no-reference {a field set with no reference fails} -body {
    windows::field_change [list ref [dict create rise_ratio 0.80]] {}
} -returnCodes error -result {no field reference}

# CODES

test code-span {0.4 V reads 403 to 417 with 1 % full-scale error, 2 LSB INL and rounding} -body {
    windows::code_span 0.4
} -result {403 417}

test code-span-clipped {the span stays inside 0 to 1023} -body {
    list [windows::code_span 0.0] [windows::code_span 1.0]
} -result {{0 3} {1011 1023}}

test code-floor {403 is never read below from (403 + 1.5) * 1.01 / 1024 V up} -body {
    list [near [windows::code_floor_volts 403] [expr {404.5 * 1.01 / 1024}] 1e-12] \
        [near [windows::code_ceiling_volts 417] [expr {415.5 * 0.99 / 1024}] 1e-12]
} -result {1 1}

test guard-known {at rises of 100 and 150 true codes, 1.5 LSB moves the ratio by 0.985/1.01 and 1.015/0.99} -body {
    lassign [windows::guard 101.0 151.5] down up
    list [near $down [expr {0.985 / 1.01}] 1e-12] [near $up [expr {1.015 / 0.99}] 1e-12]
} -result {1 1}

test guard-small-rise {a rise inside the difference error fails} -body {
    windows::guard 1.5 250.0
} -returnCodes error -result {a rise of 1.5 codes is inside the ADC's difference error}

test outward {each end is rounded away from the window's middle} -body {
    list [windows::outward 199.2 262.1] [windows::outward 200.0 263.0] [windows::outward 199.9 262.9]
} -result {{199 263} {200 263} {199 263}}

test outward-garbled {a window outside the codes, or turned over, fails} -body {
    list [catch {windows::outward -0.5 100} one] $one [catch {windows::outward 10 1100} two] $two \
        [catch {windows::outward 300 200} three] $three
} -result {1 {the window -1 to 100 has no codes} 1 {the window 10 to 1100 has no codes} 1 {the window 300 to 200 has no codes}}

test ratio-window-known {0.8 to 1.0 at rises of 100 and 150 true codes reads 199 to 263} -body {
    windows::ratio_window 0.8 1.0 101.0 151.5
} -result {199 263}

test rounding-known {at a ratio of 0.5 the codes 128 +- 0.5 move the quotient by 127.5/128.5} -body {
    lassign [windows::rounding 0.5] down up
    list [near $down [expr {127.5 / 128.5}] 1e-12] [near $up [expr {128.5 / 127.5}] 1e-12]
} -result {1 1}

test field-window-known {the difference error enters twice and rounding once a code} -body {
    set guard [expr {(0.985 / 1.01) / (1.015 / 0.99)}]
    list [windows::field_window 0.95 1.05 101.0 151.5 0.5] \
        [expr {int(floor(256 * 0.95 * $guard * 127.5 / 128.5))}] [expr {int(ceil(256 * 1.05 / $guard * 128.5 / 127.5))}]
} -result {{229 285} 229 285}

test field-bound-two-runs {a corner at 0.76 against its reference at 0.80 gives a field window of 229 to 263} -body {
    set runs [list ref [dict create rise_ratio 0.80] hot [dict create rise_ratio 0.76]]
    lassign [windows::field_change $runs {ref hot}] low high
    set guard [expr {(0.985 / 1.01) / (1.015 / 0.99)}]
    list [windows::field_window $low $high 101.0 151.5 0.5] [expr {int(ceil(256 / $guard * 128.5 / 127.5))}]
} -result {{229 272} 272}

# DISTANCES

proc distance_result {first second} {
    dict create codes {VCS_LO_RESET 403 VCS_HI_RESET 417 REF_RISE_MIN_RESET 100 RATIO_LO_RESET 200 RATIO_HI_RESET 260} \
        production {guard {0.98 1.02}} \
        levels [dict create vcs_off_v $first vcs_on_v $second ref_amp_rise_codes {healthy_low 120.0 sigma 2.0} \
            rise_ratio {healthy_low 0.85 sigma_low 0.01 healthy_high 0.95 sigma_high 0.01}]
}

test distances-known {each limit's distance in sigma from the healthy extreme, the nearer tone state first or last} -body {
    set first {healthy_low 0.45 healthy_high 0.38 sigma 0.01}
    set second {healthy_low 0.43 healthy_high 0.39 sigma 0.01}
    set forward [windows::distances [distance_result $first $second]]
    set backward [windows::distances [distance_result $second $first]]
    list [lmap {name value} $forward {format %.3f $value}] [expr {$forward eq $backward}]
} -result [list [list [format %.3f [expr {(0.43 - 404.5 * 1.01 / 1024) / 0.01}]] [format %.3f [expr {(415.5 * 0.99 / 1024 - 0.39) / 0.01}]] \
    [format %.3f [expr {(120 - 101.5 * 1.01) / 2}]] [format %.3f [expr {(0.85 - 199.5 / (256 * 0.98)) / 0.01}]] \
    [format %.3f [expr {(260.5 / (256 * 1.02) - 0.95) / 0.01}]]] 1]

# WINDOWS

test derive-production {each end of the production window with the tone and 4.5 sigma of mismatch at its own crossing} -body {
    set result [windows::derive [sets]]
    set sigma_low [expr {2 * 4 / 240.0 / sqrt(3)}]
    set sigma_high [expr {2 * 4 / 250.0 / sqrt(3)}]
    set low [expr {144 / 220.0 * (160 / 240.0 - 4.5 * $sigma_low) / (160 / 240.0)}]
    set high [expr {264 / 270.0 * (0.96 + 4.5 * $sigma_high) / 0.96}]
    lassign [dict get $result production rise_ratio] found_low found_high
    list [near $found_low $low 1e-12] [near $found_high $high 1e-12] [dict get $result production extremes]
} -result {1 1 {0.6666666666666666 slow_hot 0.96 fast_cold}}

test derive-field-run-end {a field run above every corner sets the high end, and must be where the samples are} -body {
    set high [sets]
    dict set high field tt_cold [run 0.38 0.36 250.0 250.0]
    windows::derive $high
} -returnCodes error -result {the ratio reads highest at tt_cold, not at fast_cold, where the tone's level and mismatch run}

test derive-end-order {the ends are found whichever order the runs come in} -body {
    set backward [sets]
    dict set backward corners [reverse_pairs [dict get $backward corners]]
    dict set backward tone [reverse_pairs [dict get $backward tone]]
    dict set backward spread [reverse_pairs [dict get $backward spread]]
    expr {[dict get [windows::derive [sets]] production rise_ratio] eq [dict get [windows::derive $backward] production rise_ratio]}
} -result 1

test derive-no-end-samples {an end without its samples fails} -body {
    set broken [sets]
    dict set broken spread [end_samples slow_hot 156.0 164.0 240.0]
    windows::derive $broken
} -returnCodes error -result {no run at fast_cold}

test derive-no-end-tone {an end without its tone runs fails} -body {
    set broken [sets]
    dict set broken tone [dict filter [dict get $broken tone] key tt_*]
    windows::derive $broken
} -returnCodes error -result {no run at slow_hot}

test derive-order {the corners' order does not move a code} -body {
    set forward [sets]
    set backward [sets]
    dict set backward corners [reverse_pairs [dict get $forward corners]]
    dict set backward field [reverse_pairs [dict get $forward field]]
    dict set backward mismatch [reverse_pairs [dict get $forward mismatch]]
    dict set backward spread [reverse_pairs [dict get $forward spread]]
    expr {[dict get [windows::derive $forward] codes] eq [dict get [windows::derive $backward] codes]}
} -result 1

test derive-codes {every header code, each limit 4.5 sigma or more from the healthy extreme} -body {
    set result [windows::derive [sets]]
    set codes [dict get $result codes]
    set names [lsort [dict keys $codes]]
    set far [lmap {name distance} [dict get $result distances] {expr {$distance >= 4.5}}]
    list [expr {$names eq [lsort $windows::header_names]}] $far [dict get $codes GUARD_CODES] [dict get $codes AGREE_CODES]
} -result {1 {1 1 1 1 1} 3 4}

test derive-no-reference {the no_reference window holds the production window and the circle} -body {
    set codes [dict get [windows::derive [sets]] codes]
    list [expr {[dict get $codes NOREF_LO_RESET] < [dict get $codes RATIO_LO_RESET]}] \
        [expr {[dict get $codes NOREF_HI_RESET] > [dict get $codes RATIO_HI_RESET]}]
} -result {1 1}

test derive-reference-rise {the least reference rise: 240 codes and the tone's worst fall, 220/240 at slow_hot, less the ADC} -body {
    set codes [dict get [windows::derive [sets]] codes]
    dict get $codes REF_RISE_MIN_RESET
} -result [expr {int(floor(240 * 220 / 240.0 / 1.01 - 1.5))}]

test derive-outside {the production span holds every field run, so none reads outside either window} -body {
    set result [windows::derive [sets]]
    list [dict get $result production outside] [dict get $result no_reference outside]
} -result {{} {}}

test derive-field-run-low {a field run below every corner sets the low end, and must be where the samples are} -body {
    set low [sets]
    dict set low field tt_hot [run 0.42 0.38 125.0 250.0]
    windows::derive $low
} -returnCodes error -result {the ratio reads lowest at tt_hot, not at slow_hot, where the tone's level and mismatch run}

test derive-empty-tone {a set with no run fails} -body {
    set broken [sets]
    dict set broken tone {}
    windows::derive $broken
} -returnCodes error -result {no run at tt}

test derive-no-field {field runs that miss a spread corner fail} -body {
    set broken [sets]
    dict set broken field [list tt_hot [run 0.42 0.38 190.0 250.0]]
    windows::derive $broken
} -returnCodes error -result {no run at the field corner tt_cold}

test sample-runs {the nominal run is left out, and another count of samples fails} -body {
    set runs [list tt [run 0.40 0.37 200.0 250.0] {*}[samples]]
    list [dict keys [windows::sample_runs $runs 4]] [catch {windows::sample_runs $runs 30} message] $message
} -result {{tt_sample_1 tt_sample_2 tt_sample_3 tt_sample_4} 1 {the mismatch set holds 4 samples, not 30}}

# FIELD TRIPS

test trips-known {a phase 1.5 dB low trips a 1 dB window, one 0.5 dB high does not} -body {
    set vswr [list tt_vswr_2.0_vswr_phase_0.0 [dict create rise_ratio [expr {0.8 * 10 ** (-1.5 / 20)}] amp_rise_codes 100.0] \
        tt_vswr_2.0_vswr_phase_180.0 [dict create rise_ratio [expr {0.8 * 10 ** (0.5 / 20)}] amp_rise_codes 300.0]]
    set codes [dict create FIELD_LO_RESET [expr {int(256 * 10 ** (-1 / 20.0))}] FIELD_HI_RESET [expr {int(256 * 10 ** (1 / 20.0)) + 1}]]
    lassign [windows::trips $vswr [dict create rise_ratio 0.8 amp_rise_codes 200.0] $codes] least rows
    list $least [lmap row $rows {list [lindex $row 0] [format %.1f [lindex $row 2]] [lindex $row 3] [format %.1f [lindex $row 4]] [lindex $row 5]}]
} -result {0 {{50ohm 0.0 0 1.5 1} {0 -1.5 1 0.0 0} {180 0.5 0 2.0 1}}}

test trips-least-order {the phase of least rise is found in either order} -body {
    set vswr [list tt_vswr_2.0_vswr_phase_0.0 [dict create rise_ratio 0.8 amp_rise_codes 300.0] \
        tt_vswr_2.0_vswr_phase_315.0 [dict create rise_ratio 0.7 amp_rise_codes 90.0]]
    set codes [dict create FIELD_LO_RESET 230 FIELD_HI_RESET 282]
    set typical [dict create rise_ratio 0.8 amp_rise_codes 200.0]
    list [lindex [windows::trips $vswr $typical $codes] 0] [lindex [windows::trips [reverse_pairs $vswr] $typical $codes] 0]
} -result {315 315}

test trips-garbled {a run off the circle fails} -body {
    windows::trips [list tt [dict create rise_ratio 0.8 amp_rise_codes 300.0]] [dict create rise_ratio 0.8] {}
} -returnCodes error -result {the run tt has no phase on the circle}

# RUN SETS

test run-sets-vswr {the board runs on the 2:1 circle at eight phases, 45 deg apart, at the nominal tone} -body {
    set sets [windows::run_sets {tt slow_hot}]
    list [windows::command [lindex $sets 2] 2] [lindex [windows::command [lindex $sets 1] ""] 7]
} -result {{signoff sim signoff/crestsense.toml tone_step --corner tt --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 -j 2 --out build/windows/vswr} tone_peak=0.2104,0.2971}

test run-sets-ends {the tone's level at tt and the ratio's ends, and the ends' samples without the track phases} -body {
    set sets [windows::run_sets {tt slow_hot}]
    list [lrange [windows::command [lindex $sets 1] ""] 2 6] [windows::command [lindex $sets 6] ""]
} -result {{signoff/field/field.toml tone_step --corner tt,slow_hot,fast_cold --at} {signoff sim signoff/field/field.toml tone_step --corner slow_hot,fast_cold --at adc_settling=0 --samples 16}}

test run-sets-field {the field runs what the corners lack, and the model and the noise add the references and the ratio's ends} -body {
    set windows::field {tt {tt_hot slow_hot} ss_typical {slow_hot ss_hot}}
    set sets [windows::run_sets {tt slow_hot}]
    set result [list [windows::command [lindex $sets 3] ""] [windows::command [lindex $sets 7] ""] [windows::command [lindex $sets 8] ""]]
    set windows::field {tt {tt_hot tt_cold}}
    return $result
} -result {{signoff sim signoff/field/field.toml tone_step --corner ss_typical,tt_hot,ss_hot --samples 0} {signoff sim signoff/field/field.toml reading_noise --corner tt,slow_hot,ss_typical,fast_cold --samples 0} {signoff sim signoff/field/field.toml model --corner tt,slow_hot,ss_typical,fast_cold --samples 0}}

# RUNS

proc write_run {set name text} {
    set run [file join $windows::folder $set spec tone_step $name]
    file mkdir $run
    set channel [open [file join $run post.log] w]
    puts $channel $text
    close $channel
}

proc figures_text {figures} {
    join [lmap {name value} $figures {list $name = $value}] "\n"
}

test read-set-missing {a set without runs fails} -body {
    set windows::folder [file join [tcltest::temporaryDirectory] nowhere]
    windows::read_set corners
} -returnCodes error -match glob -result {no tone_step run*}

test read-set-figure-missing {a run without its ratio fails} -body {
    set windows::folder [file join [exec mktemp -d] sets]
    write_run corners tt [figures_text [dict remove [run 0.40 0.37 200.0 250.0] rise_ratio]]
    windows::read_set corners
} -returnCodes error -result {tt has no rise_ratio}

test read-set-garbled {a garbled figure fails} -body {
    set windows::folder [file join [exec mktemp -d] sets]
    write_run corners tt "[figures_text [run 0.40 0.37 200.0 250.0]]\nrise_ratio = nan"
    windows::read_set corners
} -returnCodes error -match glob -result {*'rise_ratio = nan' is no figure}

test read-set-known {every run's figures, by name} -body {
    set windows::folder [file join [exec mktemp -d] sets]
    write_run corners tt [figures_text [run 0.40 0.37 200.0 250.0]]
    write_run corners slow_hot [figures_text [run 0.35 0.39 160.0 240.0]]
    set runs [windows::read_set corners]
    list [dict keys $runs] [dict get $runs tt rise_ratio]
} -result {{slow_hot tt} 0.8}

# HEADER

test write-header {every shared name, read back by the judge} -body {
    set path [file join [exec mktemp -d] bist_windows.svh]
    set codes [dict get [windows::derive [sets]] codes]
    windows::write_header $path $codes
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [string match "// Generated by bist/windows.tcl*" $text] [expr {[lsort -stride 2 [judge::read_windows $text]] eq [lsort -stride 2 $codes]}] \
        [llength [split [string trim $text] "\n"]]
} -result {1 1 13}

# MODEL PARAMETERS

proc write_parameters {corner text} {
    set run [file join $windows::folder model spec model $corner]
    file mkdir $run
    set channel [open [file join $run params.txt] w]
    puts $channel $text
    close $channel
}

test read-models-order {parameters are taken in the harness's order, whatever the file's} -body {
    set windows::folder [file join [exec mktemp -d] models]
    set text {}
    foreach name [lreverse $windows::model_names] {
        lappend text "$name [expr {[lsearch $windows::model_names $name] + 0.5}]"
    }
    write_parameters tt [join $text "\n"]
    windows::read_models tt
} -result {tt {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5 14.5 15.5 16.5 17.5 18.5 19.5}}

test read-models-missing {a corner without parameters, or with one missing, fails} -body {
    set windows::folder [file join [exec mktemp -d] models]
    write_parameters tt "GAIN_DB 17.0"
    list [catch {windows::read_models slow_hot} one] $one [catch {windows::read_models tt} two] $two
} -result {1 {no model run at slow_hot} 1 {the model run at tt has no H_SOURCE}}

test read-models-garbled {a garbled line fails} -body {
    set windows::folder [file join [exec mktemp -d] models]
    write_parameters tt "GAIN_DB seventeen"
    windows::read_models tt
} -returnCodes error -match glob -result {*'GAIN_DB seventeen' is no parameter}

test write-cases {one macro line a corner, with its index and name} -body {
    set path [file join [exec mktemp -d] cases.svh]
    windows::write_cases $path [list tt [lrepeat 20 1.0] ss_typical [lrepeat 20 2.0]]
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [lindex $lines 2] [string range [lindex $lines 4] 0 31]
} -result {{`define BIST_CASE_COUNT 2} {`BIST_CASE(1, "ss_typical", 2.0,}}

# READING NOISE

proc write_noise_run {corner text} {
    set run [file join $windows::folder noise spec reading_noise $corner]
    file mkdir $run
    set channel [open [file join $run post.log] w]
    puts $channel $text
    close $channel
}

test read-noise-known {each case's noise and drift in the list's order} -body {
    set windows::folder [file join [exec mktemp -d] noise]
    write_noise_run tt "held_offset_mv = 0.6\nved_noise_mv = 1.3\nvedref_noise_mv = 1.4\nved_droop_mv = 0.4\nvedref_droop_mv = 0.3"
    write_noise_run slow_hot "ved_noise_mv = 1.5\nvedref_noise_mv = 1.6\nved_droop_mv = -0.2\nvedref_droop_mv = 0.1"
    windows::read_noise {slow_hot tt}
} -result {slow_hot {1.5 1.6 -0.2 0.1} tt {1.3 1.4 0.4 0.3}}

test read-noise-missing {a case without its run, or a run without a figure, fails} -body {
    set windows::folder [file join [exec mktemp -d] noise]
    write_noise_run tt "ved_noise_mv = 1.3\nvedref_noise_mv = 1.4\nved_droop_mv = 0.4"
    list [catch {windows::read_noise slow_hot} one] $one [catch {windows::read_noise tt} two] $two
} -result {1 {no reading_noise run at slow_hot} 1 {the reading_noise run at tt has no vedref_droop_mv}}

test write-noise {one macro line a case, read back by the bench's check} -body {
    set path [file join [exec mktemp -d] reading_noise.svh]
    windows::write_noise $path {tt {1.3 1.4 0.4 0.3} ss_typical {1.5 1.6 0.2 0.1}}
    set channel [open $path]
    set text [read $channel]
    close $channel
    source [file join $::root rtl bist_tb.tcl]
    list [lindex [split [string trim $text] "\n"] 3] [bist_tb::check_noise {{0 tt} {1 ss_typical}} $text]
} -result {{`BIST_NOISE(1, "ss_typical", 1.5, 1.6, 0.2, 0.1)} {}}

# NOISE IN THE WINDOWS

test noise-codes {the budget in codes, and a run above it fails} -body {
    set windows::noise_mv 1.6
    set codes [windows::noise_codes {tt {1.2 1.3 0.1 0.1}}]
    set over [catch {windows::noise_codes {tt {1.2 1.3 0.1 0.1} slow_hot {1.3 1.7 0.1 0.1}}} message]
    set windows::noise_mv 0.0
    list [near $codes 1.6384 1e-9] $over $message
} -result {1 1 {the reading noise at slow_hot is 1.7 mV, above the budget of 1.6 mV}}

test ratio-noise {eight readings less a pedestal and one less another, in both orders} -body {
    list [near [windows::ratio_noise 100.0 200.0 2.0] [expr {sqrt(4 * 1.125 / 1e4 + 8.0 / 4e4)}] 1e-12] \
        [near [windows::ratio_noise 200.0 100.0 2.0] [expr {sqrt(4 * 1.125 / 4e4 + 8.0 / 1e4)}] 1e-12]
} -result {1 1}

test ratio-noise-zero {a rise of zero has no ratio} -body {
    windows::ratio_noise 0.0 100.0 1.0
} -returnCodes error -result {a rise of 0.0 or 100.0 codes has no ratio}

test spread-scale {noise joins the samples' sigma in root sum of squares} -body {
    set samples [dict create s1 {rise_ratio 0.98} s2 {rise_ratio 1.02}]
    set own {rise_ratio 1.0}
    set sigma [expr {0.04 / sqrt(2)}]
    set total [expr {sqrt($sigma ** 2 + 0.03 ** 2)}]
    lassign [windows::spread_scale $samples $own rise_ratio 0.03] fall grow
    list [expr {[windows::spread_scale $samples $own rise_ratio 0.0] eq [windows::mismatch_scale $samples $own rise_ratio]}] \
        [near $fall [expr {1.0 - 4.5 * $total}] 1e-12] [near $grow [expr {1.0 + 4.5 * $total}] 1e-12]
} -result {1 1 1}

test drift-codes {the largest drift of either output, either sign, over six conversions of 20 us's drift} -body {
    set expected [expr {1.0 * 6 * 1.9 / 20.0 / (1e3 / 1024)}]
    list [near [windows::drift_codes {tt {1 1 0.5 -1.0} slow_hot {1 1 0.2 0.3}}] $expected 1e-12] \
        [near [windows::drift_codes {slow_hot {1 1 0.2 0.3} tt {1 1 -1.0 0.5}}] $expected 1e-12]
} -result {1 1}

test guard-codes {the ADC's 3 codes alone, the budget with the drift, and twice the budget} -body {
    list [windows::guard_codes 0.0 0.0] [windows::guard_codes 1.6384 0.92] [windows::guard_codes 3.2768 0.92]
} -result {3 6 10}

test field-guard {without noise the difference error of both readings, with it their root sum of squares} -body {
    lassign [windows::guard 100.0 150.0] down up
    lassign [windows::field_guard 100.0 150.0 0.0] plain_down plain_up
    lassign [windows::field_guard 100.0 150.0 0.01] noisy_down noisy_up
    set both [expr {sqrt(log($up / $down) ** 2 + log(1 + 4.5 * sqrt(2) * 0.01) ** 2)}]
    list [near $plain_down [expr {$down / $up}] 1e-12] [near $plain_up [expr {$up / $down}] 1e-12] \
        [near $noisy_down [expr {exp(-$both)}] 1e-12] [near $noisy_up [expr {exp($both)}] 1e-12]
} -result {1 1 1 1}

test derive-noise {a budget widens the production window and the guard band} -body {
    set quiet [dict get [windows::derive [sets]] codes]
    set windows::noise_mv 1.6
    set noisy_sets [dict replace [sets] noise {tt {1.0 1.0 1.0 1.0} slow_hot {1.0 1.0 0.0 0.0} fast_cold {1.0 1.0 0.0 0.0}}]
    set noisy [dict get [windows::derive $noisy_sets] codes]
    set windows::noise_mv 0.0
    list [dict get $quiet GUARD_CODES] [dict get $noisy GUARD_CODES] \
        [expr {[dict get $noisy RATIO_LO_RESET] < [dict get $quiet RATIO_LO_RESET]}] \
        [expr {[dict get $noisy RATIO_HI_RESET] > [dict get $quiet RATIO_HI_RESET]}] \
        [expr {[dict get $noisy FIELD_LO_RESET] < [dict get $quiet FIELD_LO_RESET]}]
} -result {3 6 1 1 1}

test write-record {the record is written whole, with the reading noise of every case} -body {
    set path [file join [exec mktemp -d] windows.md]
    set sets [sets]
    windows::write_record $path "tclsh bist/windows.tcl read" {} $sets [windows::derive $sets]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [string match "# Pass windows*" $text] [regexp {## Reading noise} $text] [regexp {\| fast_cold \| 0\.000 \|} $text] \
        [regexp {GUARD_CODES = 3\.} $text]
} -result {1 1 1 1}

test update-noise {the guard band and the record's section from the noise set alone, twice over} -body {
    set folder [exec mktemp -d]
    set header [file join $folder bist_windows.svh]
    set record [file join $folder windows.md]
    runs::write_file $header "localparam logic \[9:0\] AGREE_CODES = 10'd4;\nlocalparam logic \[9:0\] GUARD_CODES = 10'd3;\n"
    runs::write_file $record "# Pass windows\n\n| GUARD_CODES | 3 | the pair means agree within it |\n\n## Model cases\n\nMade by it.\n"
    set windows::noise_mv 1.6
    set noise {tt {1.2 1.3 0.4 0.3} slow_hot {1.3 1.4 1.5 -1.6}}
    set first [windows::update_noise $header $record $noise]
    set second [windows::update_noise $header $record $noise]
    set windows::noise_mv 0.0
    set text [runs::read_file $record]
    list $first $second [regexp {GUARD_CODES = 10'd6;} [runs::read_file $header]] [regexp {\| GUARD_CODES \| 6 \|} $text] \
        [llength [regexp -all -inline {## Reading noise} $text]] [regexp {\| slow_hot \| 1\.300 \| 1\.400 \| \+1\.500 \| -1\.600 \|} $text] \
        [regexp {\n## Model cases\n} $text]
} -result {6 6 1 1 1 1 1}

test update-noise-no-guard {a header without GUARD_CODES fails} -body {
    set folder [exec mktemp -d]
    runs::write_file [file join $folder bist_windows.svh] "localparam logic \[9:0\] AGREE_CODES = 10'd4;\n"
    runs::write_file [file join $folder windows.md] "## Model cases\n"
    windows::update_noise [file join $folder bist_windows.svh] [file join $folder windows.md] {tt {0.0 0.0 0.0 0.0}}
} -returnCodes error -match glob -result {*has no GUARD_CODES}

tcltest::cleanupTests
