source [file join [file dirname [info script]] crossings.tcl]
source [file join [file dirname [info script]] judge.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bench runs.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] rtl bist_tb.tcl]

namespace eval windows {
    variable folder build/windows
    # tone level tolerance, and the board on the 2:1 VSWR circle
    variable tone_peaks [list 0.2104 $crossings::tone_worst_peak]
    variable samples 30
    variable sigmas 4.5
    # crossings where the ratio reads lowest and highest, at which the tone's level and mismatch run
    # on the extraction
    variable ends {ss_fastpass_hot ss_cold_high}
    variable end_samples 16

    # housekeeping ADC
    variable bits 10
    variable full_scale 1.0
    variable scale_error 0.01
    variable inl 2
    variable difference_lsb 1.5                           ;# two codes less than 100 apart
    variable ratio_one $judge::ratio_one

    # reading noise, an estimate from .noise, and the controller's VED readings
    variable noise_mv 1.6                                 ;# budget a reading, rms
    variable lsb_mv [expr {1e3 / 1024}]
    variable readings 8                                   ;# four pairs
    variable conversion_us 1.9                            ;# settle_cycles 32 at 20 MHz
    variable hold_us 20.0                                 ;# span of reading_noise's drift
    # the range of four pair means that noise exceeds in one attempt of ten, in sigmas of one mean
    variable range_quantile 3.24

    # field references at 27 C and 1.2 V, each with the spread corners of its process
    variable field_config signoff/field/field.toml
    variable field {
        tt {tt_cold_low tt_cold_high tt_hot_low tt_hot_high}
        ss_typical {slow_cold slow_hot ss_cold_high ss_hot_high}
        ff_typical {fast_cold ff_cold_low ff_lowsupply_hot ff_hot_high}
        ss_fastpass_typical {ss_fastpass_hot ss_fastpass_cold ss_fastpass_cold_high ss_fastpass_hot_high}
        ff_slowpass_typical {ff_slowpass_hot ff_slowpass_cold_low ff_slowpass_cold_high ff_slowpass_hot_high}
        fs_typical {fs_cold fs_hot}
        sf_typical {sf_cold sf_hot}
    }

    variable figure_names {vcs_off_v vcs_on_v ved_off_v amp_rise_codes ref_amp_rise_codes rise_ratio
        pedestal_v ref_pedestal_v}
    variable noise_names {ved_noise_mv vedref_noise_mv ved_droop_mv vedref_droop_mv}
    variable model_names {H_SOURCE H_TONE GAIN_DB OUT_SAT SHARPNESS I_PER_IREF I_OFFSET I_RF VCS_SLOPE VCS_OFFSET
        TAU_CS_NS VED_ZERO VED_SLOPE VED_KNEE TAU_ED_NS H_REF DS_GAIN PEDESTAL REF_SLOPE REF_KNEE}
    variable header_names {VCS_LO_RESET VCS_HI_RESET VED_QUIET_MAX AGREE_CODES GUARD_CODES REF_RISE_MIN_RESET
        RATIO_LO_RESET RATIO_HI_RESET FIELD_LO_RESET FIELD_HI_RESET NOREF_LO_RESET NOREF_HI_RESET}
}

# RUNS

# The field runs that the corners and crossings do not hold, references first.
proc windows::field_corners {corners} {
    variable field
    set names {}
    foreach reference [dict keys $field] {
        if {$reference ni $corners} {
            lappend names $reference
        }
    }
    foreach reference [dict keys $field] {
        foreach corner [dict get $field $reference] {
            if {$corner ni $corners && $corner ni $names} {
                lappend names $corner
            }
        }
    }
    return $names
}

# The corners at which the model bench runs: the corners and crossings, the field references, then
# the crossings where the ratio reads lowest and highest.
proc windows::model_corners {corners} {
    variable field
    variable ends
    set names $corners
    foreach reference [concat [dict keys $field] $ends] {
        if {$reference ni $names} {
            lappend names $reference
        }
    }
    return $names
}

# Each run set as {name config bench arguments}. signoff sim exits non-zero on the spread set, whose
# runs print no settling for the rows that the field configuration inherits; the read step checks
# every run that a set needs.
proc windows::run_sets {corners} {
    variable tone_peaks
    variable samples
    variable field_config
    variable ends
    variable end_samples
    set vswr $crossings::vswr
    set vswr_phases $crossings::vswr_phases
    list \
        [list corners signoff/crossings/crossings.toml tone_step [list --corner [join $corners ,] --samples 0]] \
        [list tone $field_config tone_step [list --corner [join [list tt {*}$ends] ,] --at tone_peak=[join $tone_peaks ,] --samples 0]] \
        [list vswr signoff/crestsense.toml tone_step [list --corner tt --at vswr=$vswr --at vswr_phase=[join $vswr_phases ,] --samples 0]] \
        [list field $field_config tone_step [list --corner [join [field_corners $corners] ,] --samples 0]] \
        [list schematic signoff/crestsense.toml tone_step [list --corner tt --schematic --samples 0]] \
        [list mismatch signoff/crestsense.toml tone_step [list --corner tt --schematic --samples $samples]] \
        [list spread $field_config tone_step [list --corner [join $ends ,] --at adc_settling=0 --samples $end_samples]] \
        [list noise $field_config reading_noise [list --corner [join [model_corners $corners] ,] --samples 0]] \
        [list model $field_config model [list --corner [join [model_corners $corners] ,] --samples 0]]
}

proc windows::command {set cores} {
    variable folder
    lassign $set name config bench arguments
    set command [list signoff sim $config $bench {*}$arguments]
    if {$cores ne ""} {
        lappend command -j $cores --out [file join $folder $name]
    }
    return $command
}

proc windows::run {sets cores} {
    set commands {}
    foreach set $sets {
        set command [command $set $cores]
        lappend commands [join $command]
        if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
            puts stderr "[lindex $set 0]: $message"
        }
    }
    return $commands
}

# The figures of every run of one set, as run name to figures; a set with no run, or a run without
# one of the figures, fails.
proc windows::read_set {name} {
    variable folder
    variable figure_names
    set runs [lsort -dictionary [glob -nocomplain -directory [file join $folder $name spec tone_step] -type d *]]
    if {[llength $runs] == 0} {
        error "no tone_step run in the set '$name'"
    }
    set figures [dict create]
    foreach run $runs {
        set values [crossings::read_figures [file join $run post.log]]
        foreach key $figure_names {
            if {![dict exists $values $key]} {
                error "[file tail $run] has no $key"
            }
        }
        dict set figures [file tail $run] $values
    }
    return $figures
}

# The mismatch samples of a set, without its nominal run; any other count than the one asked for fails.
proc windows::sample_runs {runs count} {
    set found [dict filter $runs key *_sample_*]
    if {[dict size $found] != $count} {
        error "the mismatch set holds [dict size $found] samples, not $count"
    }
    return $found
}

# Each name's figures in the order of keys, as {name row ...}. path is the folder of a name's run
# under the windows folder, file the file there, read a command that gives a file's figures as a dict
# and what the kind of run. A name without its file, or a file without one of the figures, fails.
proc windows::rows {names path file read keys what} {
    variable folder
    set rows {}
    foreach name $names {
        set found [file join $folder $path $name $file]
        if {![file readable $found]} {
            error "no $what at $name"
        }
        set values [{*}$read $found]
        set row {}
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "the $what at $name has no $key"
            }
            lappend row [dict get $values $key]
        }
        lappend rows $name $row
    }
    return $rows
}

# The model bench's fitted parameters in a file, one "NAME value" a line, as a dict.
proc windows::read_parameters {path} {
    set values [dict create]
    foreach line [split [string trim [runs::read_file $path]] "\n"] {
        if {![regexp {^(\w+) ([-0-9.eE+]+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: '$line' is no parameter"
        }
        dict set values $name $value
    }
    return $values
}

# The model's fitted parameters at every corner, in the order of the harness's macro.
proc windows::read_models {corners} {
    variable model_names
    rows $corners [file join model spec model] params.txt windows::read_parameters $model_names "model run"
}

# Each case's reading noise and hold drift, in the order of the case list.
proc windows::read_noise {names} {
    variable noise_names
    rows $names [file join noise spec reading_noise] post.log crossings::read_figures $noise_names "reading_noise run"
}

proc windows::write_noise {path noise} {
    set channel [open $path w]
    puts $channel "// Generated by bist/windows.tcl (make windows) from reading_noise at each case of model/cases.svh; do not edit."
    puts $channel "// Noise is an estimate from .noise. BIST_NOISE(index, name, VED mV rms, VEDREF mV rms, VED and VEDREF mV over 20 us of hold)"
    set index 0
    foreach {name row} $noise {
        puts $channel "`BIST_NOISE($index, \"$name\", [join $row {, }])"
        incr index
    }
    close $channel
}

proc windows::write_cases {path models} {
    variable model_names
    set channel [open $path w]
    puts $channel "// Generated by bist/windows.tcl (make windows) from the model bench at each corner, crossing and field reference; do not edit."
    puts $channel "// BIST_CASE(index, name, [join $model_names {, }])"
    puts $channel "`define BIST_CASE_COUNT [expr {[llength $models] / 2}]"
    set index 0
    foreach {corner row} $models {
        puts $channel "`BIST_CASE($index, \"$corner\", [join $row {, }])"
        incr index
    }
    close $channel
}

# STATISTICS

# The mean and standard deviation of a fitted normal, as {mean sigma}.
proc windows::fit {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a fit needs two values or more, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is no number"
        }
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# The ends of the fitted normal, sigmas standard deviations either side of its mean.
proc windows::tails {values} {
    variable sigmas
    lassign [fit $values] mean sigma
    list [expr {$mean - $sigmas * $sigma}] [expr {$mean + $sigmas * $sigma}]
}

# SPREAD

proc windows::values {runs key} {
    if {[llength $runs] == 0} {
        error "no run holds $key"
    }
    lmap {name figures} $runs {
        if {![dict exists $figures $key]} {
            error "$name has no $key"
        }
        dict get $figures $key
    }
}

proc windows::extremes {runs key} {
    set values [values $runs $key]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc windows::typical {runs} {
    if {![dict exists $runs tt]} {
        error "no run at tt"
    }
    dict get $runs tt
}

# The worst shift of a figure over a set against one run, as {down up}; neither end passes zero.
proc windows::shift {runs against key} {
    lassign [extremes $runs $key] low high
    set middle [dict get $against $key]
    list [expr {min(0.0, $low - $middle)}] [expr {max(0.0, $high - $middle)}]
}

# The worst ratio of a figure over a set to one run, as {fall grow}; neither end passes one.
proc windows::scale {runs against key} {
    lassign [extremes $runs $key] low high
    set middle [dict get $against $key]
    if {$middle <= 0.0} {
        error "$key is $middle at the run that the set is taken against"
    }
    list [expr {min(1.0, double($low) / $middle)}] [expr {max(1.0, double($high) / $middle)}]
}

# Mismatch as the fitted normal's ends against the nominal run, shifted or scaled.
proc windows::mismatch_shift {samples nominal key} {
    lassign [tails [values $samples $key]] low high
    set middle [dict get $nominal $key]
    list [expr {min(0.0, $low - $middle)}] [expr {max(0.0, $high - $middle)}]
}

proc windows::mismatch_scale {samples nominal key} {
    lassign [tails [values $samples $key]] low high
    set middle [dict get $nominal $key]
    if {$middle <= 0.0} {
        error "$key is $middle at the nominal run"
    }
    list [expr {min(1.0, $low / $middle)}] [expr {max(1.0, $high / $middle)}]
}

# The runs of a set at one corner, by the corner's name and the suffix that signoff gives them.
proc windows::runs_at {runs corner pattern} {
    set found [dict filter $runs key "${corner}_$pattern"]
    if {[dict size $found] == 0} {
        error "no run at $corner"
    }
    return $found
}

# The worst of several {fall grow} or {down up} pairs.
proc windows::widest {pairs} {
    if {[llength $pairs] == 0} {
        error "nothing to widen"
    }
    list [tcl::mathfunc::min {*}[lmap pair $pairs {lindex $pair 0}]] [tcl::mathfunc::max {*}[lmap pair $pairs {lindex $pair 1}]]
}

# The healthy runs holding a figure's least and most, as {low low_at high high_at}.
proc windows::extremes_at {runs key} {
    lassign [extremes $runs $key] low high
    set low_at ""
    set high_at ""
    foreach {name figures} $runs {
        set value [dict get $figures $key]
        if {$value == $low && $low_at eq ""} {
            set low_at $name
        }
        if {$value == $high && $high_at eq ""} {
            set high_at $name
        }
    }
    list $low $low_at $high $high_at
}

# The ratio's change over the tone's range, from one end to the other, as {fall grow}. The stored and
# the present reading can each see the tone anywhere within its tolerance.
proc windows::level_change {tone typical key} {
    set values [list [dict get $typical $key] {*}[values $tone $key]]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low <= 0.0} {
        error "$key falls to $low over the tone's range"
    }
    list [expr {double($low) / $high}] [expr {double($high) / $low}]
}

# The worst change of the ratio from each process's reference to its own spread corners, as
# {low high low_corner high_corner}.
proc windows::field_change {runs field} {
    set low 1.0
    set high 1.0
    set low_at ""
    set high_at ""
    if {[dict size $field] == 0} {
        error "no field reference"
    }
    foreach {reference corners} $field {
        if {![dict exists $runs $reference]} {
            error "no run at the field reference $reference"
        }
        set own [dict get $runs $reference rise_ratio]
        if {$own <= 0.0} {
            error "the ratio at $reference is $own"
        }
        if {[llength $corners] == 0} {
            error "the field reference $reference has no spread corner"
        }
        foreach corner $corners {
            if {![dict exists $runs $corner]} {
                error "no run at the field corner $corner"
            }
            set change [expr {[dict get $runs $corner rise_ratio] / $own}]
            if {$change < $low} {
                set low $change
                set low_at $corner
            }
            if {$change > $high} {
                set high $change
                set high_at $corner
            }
        }
    }
    list $low $high $low_at $high_at
}

# CODES

# The codes a reading of volts can give, as {low high}: full-scale error, INL and rounding.
proc windows::code_span {volts} {
    variable bits
    variable full_scale
    variable scale_error
    variable inl
    set counts [expr {2 ** $bits}]
    set low [expr {int(floor($volts * $counts / ($full_scale * (1 + $scale_error)) - $inl - 0.5))}]
    set high [expr {int(ceil($volts * $counts / ($full_scale * (1 - $scale_error)) + $inl + 0.5))}]
    list [expr {max(0, $low)}] [expr {min($counts - 1, $high)}]
}

# The least voltage that never reads below a code, and the most that never reads above one.
proc windows::code_floor_volts {code} {
    variable bits
    variable full_scale
    variable scale_error
    variable inl
    expr {($code + $inl - 0.5) * $full_scale * (1 + $scale_error) / 2 ** $bits}
}

proc windows::code_ceiling_volts {code} {
    variable bits
    variable full_scale
    variable scale_error
    variable inl
    expr {($code - $inl + 0.5) * $full_scale * (1 - $scale_error) / 2 ** $bits}
}

# The least a rise of ideal codes can read, with the full-scale error and the difference error.
proc windows::least_reading {codes} {
    variable scale_error
    variable difference_lsb
    expr {$codes / (1 + $scale_error) - $difference_lsb}
}

# The factors by which the difference error on both rises can move their ratio, as {down up}.
proc windows::guard {rise reference} {
    variable difference_lsb
    variable scale_error
    foreach value [list $rise $reference] {
        if {$value / (1 + $scale_error) <= $difference_lsb} {
            error "a rise of $value codes is inside the ADC's difference error"
        }
    }
    set rise [expr {$rise / (1 + $scale_error)}]
    set reference [expr {$reference / (1 + $scale_error)}]
    list [expr {(1 - $difference_lsb / $rise) / (1 + $difference_lsb / $reference)}] \
        [expr {(1 + $difference_lsb / $rise) / (1 - $difference_lsb / $reference)}]
}

# The factors by which rounding both ratio codes can move their quotient, at the least ratio.
proc windows::rounding {ratio} {
    variable ratio_one
    set half [expr {0.5 / ($ratio_one * $ratio)}]
    if {$half >= 1.0} {
        error "a ratio of $ratio has no code"
    }
    list [expr {(1 - $half) / (1 + $half)}] [expr {(1 + $half) / (1 - $half)}]
}

# Codes rounded outward: the low end down, the high end up.
proc windows::outward {low high} {
    variable bits
    set low [expr {int(floor($low))}]
    set high [expr {int(ceil($high))}]
    if {$low < 0 || $high > 2 ** $bits - 1 || $low > $high} {
        error "the window $low to $high has no codes"
    }
    list $low $high
}

# A window on the ratio code: the span widened by the difference error at the least rises.
proc windows::ratio_window {low high rise reference} {
    variable ratio_one
    lassign [guard $rise $reference] down up
    outward [expr {$ratio_one * $low * $down}] [expr {$ratio_one * $high * $up}]
}

# The field window in 1/256 of the stored ratio. The stored and the present reading each carry the
# difference error, and both ratio codes are rounded.
proc windows::field_window {low high rise reference least_ratio {noise 0.0}} {
    variable ratio_one
    lassign [field_guard $rise $reference $noise] down up
    lassign [rounding $least_ratio] round_down round_up
    outward [expr {$ratio_one * $low * $down * $round_down}] [expr {$ratio_one * $high * $up * $round_up}]
}

# The field's guard as {down up}: the difference error of the stored and the present reading, and
# sigmas of the noise of both, in root sum of squares of their logarithms.
proc windows::field_guard {rise reference noise} {
    variable sigmas
    lassign [guard $rise $reference] down up
    set error [expr {log($up / $down)}]
    set spread [expr {log(1.0 + $sigmas * sqrt(2.0) * $noise)}]
    set both [expr {sqrt($error ** 2 + $spread ** 2)}]
    list [expr {exp(-$both)}] [expr {exp($both)}]
}

# READING NOISE

# The reading noise budget in ADC codes; every noise run must stay within it.
proc windows::noise_codes {noise} {
    variable noise_mv
    variable lsb_mv
    foreach {name row} $noise {
        lassign $row ved vedref
        if {max($ved, $vedref) > $noise_mv} {
            error "the reading noise at $name is [expr {max($ved, $vedref)}] mV, above the budget of $noise_mv mV"
        }
    }
    expr {$noise_mv / $lsb_mv}
}

# The ratio's relative sigma in one test from the noise of its readings: the VED rise is the mean of
# the tone-on readings less one pedestal, the VEDREF rise one reading less another.
proc windows::ratio_noise {rise reference codes} {
    variable readings
    if {$rise <= 0.0 || $reference <= 0.0} {
        error "a rise of $rise or $reference codes has no ratio"
    }
    expr {sqrt($codes ** 2 * (1.0 / $readings + 1.0) / $rise ** 2 + 2.0 * $codes ** 2 / $reference ** 2)}
}

# Mismatch and one test's noise together, as {fall grow} against one run: the samples' fitted sigma and
# the noise's share of their mean in root sum of squares, sigmas of it either side of the mean.
proc windows::spread_scale {samples own key noise} {
    variable sigmas
    lassign [fit [values $samples $key]] mean sigma
    set total [expr {sqrt($sigma ** 2 + ($noise * $mean) ** 2)}]
    set middle [dict get $own $key]
    if {$middle <= 0.0} {
        error "$key is $middle at the run that the samples are taken against"
    }
    list [expr {min(1.0, ($mean - $sigmas * $total) / $middle)}] [expr {max(1.0, ($mean + $sigmas * $total) / $middle)}]
}

# The largest drift of a held output between the first and the last pair mean, in codes.
proc windows::drift_codes {noise} {
    variable readings
    variable conversion_us
    variable hold_us
    variable lsb_mv
    set worst 0.0
    foreach {name row} $noise {
        lassign $row ved vedref ved_droop vedref_droop
        set worst [expr {max($worst, abs($ved_droop), abs($vedref_droop))}]
    }
    expr {$worst * ($readings - 2) * $conversion_us / $hold_us / $lsb_mv}
}

# The guard band on the four pair means: the drift, and the ADC's difference error on two means with
# the range that noise leaves in one attempt of ten in root sum of squares.
proc windows::guard_codes {codes drift} {
    variable difference_lsb
    variable range_quantile
    set mean_sigma [expr {$codes / sqrt(2.0)}]
    expr {int(ceil($drift + sqrt((2.0 * $difference_lsb) ** 2 + ($range_quantile * $mean_sigma) ** 2)))}
}

# WINDOWS

# Every window from the run sets: corners, tone, vswr, field and spread (the samples at the ratio's
# ends) on the extraction, schematic and mismatch (the samples alone) on the schematic.
proc windows::derive {sets} {
    variable field
    variable inl
    variable difference_lsb
    variable ratio_one
    variable scale_error
    variable ends

    set corners [dict get $sets corners]
    set typical [typical $corners]
    set nominal [typical [dict get $sets schematic]]
    set samples [dict get $sets mismatch]
    set tone [dict get $sets tone]
    set vswr [dict get $sets vswr]
    set spread [dict get $sets spread]
    # every healthy part on a 50 ohm board: the corners, the crossings and the field runs
    set healthy [dict merge $corners [dict get $sets field]]
    set result [dict create]
    set noise_codes [noise_codes [dict get $sets noise]]
    dict set result noise codes $noise_codes

    # the tone's level at tt and at the ratio's ends, each against its own run
    set tone_corners [list tt {*}$ends]
    foreach corner $tone_corners {
        if {![dict exists $healthy $corner]} {
            error "no healthy run at $corner"
        }
        dict set tones $corner [runs_at $tone $corner tone_peak_*]
    }

    # production: every healthy run, each end with the tone and mismatch at its own crossing
    lassign [extremes_at $healthy rise_ratio] low low_at high high_at
    foreach at [list $low_at $high_at] end $ends side {lowest highest} {
        if {$at ne $end} {
            error "the ratio reads $side at $at, not at $end, where the tone's level and mismatch run"
        }
    }
    dict set result production extremes [list $low $low_at $high $high_at]
    set end_factors [dict create]
    foreach at $ends {
        set own [dict get $healthy $at]
        set noise [ratio_noise [dict get $own amp_rise_codes] [dict get $own ref_amp_rise_codes] $noise_codes]
        dict set end_factors $at noise $noise
        dict set end_factors $at tone [scale [dict get $tones $at] $own rise_ratio]
        dict set end_factors $at mismatch [spread_scale [runs_at $spread $at *sample_*] $own rise_ratio $noise]
    }
    set low [expr {$low * [lindex [dict get $end_factors $low_at tone] 0] * [lindex [dict get $end_factors $low_at mismatch] 0]}]
    set high [expr {$high * [lindex [dict get $end_factors $high_at tone] 1] * [lindex [dict get $end_factors $high_at mismatch] 1]}]
    dict set result production rise_ratio [list $low $high]
    dict set result production ends $end_factors

    # the rises, with the worst tone and mismatch of every set that holds them
    foreach key {rise_ratio amp_rise_codes ref_amp_rise_codes} {
        dict set result tone $key [widest [lmap corner $tone_corners {
            scale [dict get $tones $corner] [dict get $healthy $corner] $key
        }]]
        dict set result mismatch $key [widest [list [mismatch_scale $samples $nominal $key] {*}[lmap at $ends {
            mismatch_scale [runs_at $spread $at *sample_*] [dict get $healthy $at] $key
        }]]]
        dict set result vswr $key [scale $vswr $typical $key]
    }
    foreach key {amp_rise_codes ref_amp_rise_codes} {
        lassign [extremes $healthy $key] least most
        dict set result production $key [list [expr {$least * [lindex [dict get $result tone $key] 0] \
            * [lindex [dict get $result mismatch $key] 0]}] [expr {$most * [lindex [dict get $result tone $key] 1] \
            * [lindex [dict get $result mismatch $key] 1]}]]
    }
    set rise [lindex [dict get $result production amp_rise_codes] 0]
    set reference [lindex [dict get $result production ref_amp_rise_codes] 0]
    dict set result production rises [list $rise $reference]
    dict set result production guard [guard $rise $reference]
    lassign [ratio_window $low $high $rise $reference] lo hi
    dict set result codes RATIO_LO_RESET $lo
    dict set result codes RATIO_HI_RESET $hi

    # no_reference: production on the 2:1 circle
    lassign [dict get $result vswr rise_ratio] circle_fall circle_grow
    set noref_low [expr {$low * $circle_fall}]
    set noref_high [expr {$high * $circle_grow}]
    set noref_rise [expr {$rise * [lindex [dict get $result vswr amp_rise_codes] 0]}]
    set noref_reference [expr {$reference * [lindex [dict get $result vswr ref_amp_rise_codes] 0]}]
    dict set result no_reference rise_ratio [list $noref_low $noref_high]
    dict set result no_reference rises [list $noref_rise $noref_reference]
    dict set result no_reference guard [guard $noref_rise $noref_reference]
    lassign [ratio_window $noref_low $noref_high $noref_rise $noref_reference] lo hi
    dict set result codes NOREF_LO_RESET $lo
    dict set result codes NOREF_HI_RESET $hi

    # field: each process against its own reference, with the tone's whole range
    lassign [field_change $healthy $field] change_low change_high low_at high_at
    lassign [widest [lmap corner $tone_corners {
        level_change [dict get $tones $corner] [dict get $healthy $corner] rise_ratio
    }]] level_fall level_grow
    set field_low [expr {$change_low * $level_fall}]
    set field_high [expr {$change_high * $level_grow}]
    set field_runs [dict filter $healthy script {name figures} {
        expr {[dict exists $field $name] || $name in [concat {*}[dict values $field]]}
    }]
    set least {}
    foreach key {amp_rise_codes ref_amp_rise_codes} {
        lappend least [expr {[lindex [extremes $field_runs $key] 0] * [lindex [dict get $result tone $key] 0] \
            * [lindex [dict get $result vswr $key] 0] * [lindex [dict get $result mismatch $key] 0]}]
    }
    lassign $least field_rise field_reference
    # the noise at the least rises of the field runs with the tone at its low end, on a 50 ohm board
    set quiet {}
    foreach key {amp_rise_codes ref_amp_rise_codes} {
        lappend quiet [expr {[lindex [extremes $field_runs $key] 0] * [lindex [dict get $result tone $key] 0]}]
    }
    set field_noise [ratio_noise {*}$quiet $noise_codes]
    dict set result field noise [list {*}$quiet $field_noise]
    set guard [field_guard $field_rise $field_reference $field_noise]
    set least_ratio [expr {$noref_low * [lindex [dict get $result no_reference guard] 0]}]
    dict set result field change [list $change_low $change_high $low_at $high_at]
    dict set result field level [list $level_fall $level_grow]
    dict set result field rise_ratio [list $field_low $field_high]
    dict set result field rises $least
    dict set result field guard $guard
    dict set result field rounding [rounding $least_ratio]
    dict set result field least_ratio $least_ratio
    lassign [field_window $field_low $field_high $field_rise $field_reference $least_ratio $field_noise] lo hi
    dict set result codes FIELD_LO_RESET $lo
    dict set result codes FIELD_HI_RESET $hi

    # levels that every mode reads: Vcs, the tone-off VEDRAW and the reference rise
    foreach key {vcs_off_v vcs_on_v ved_off_v} {
        lassign [extremes $healthy $key] low high
        lassign [widest [lmap corner $tone_corners {
            shift [dict get $tones $corner] [dict get $healthy $corner] $key
        }]] tone_down tone_up
        lassign [shift $vswr $typical $key] circle_down circle_up
        lassign [fit [values $samples $key]] mean sigma
        lassign [mismatch_shift $samples $nominal $key] down up
        set offset [expr {$mean - [dict get $nominal $key]}]
        set base_low [expr {$low + $tone_down + $circle_down}]
        set base_high [expr {$high + $tone_up + $circle_up}]
        dict set result levels $key [dict create low [expr {$base_low + $down}] high [expr {$base_high + $up}] \
            healthy_low [expr {$base_low + $offset}] healthy_high [expr {$base_high + $offset}] sigma $sigma]
    }
    set vcs_low [expr {min([dict get $result levels vcs_off_v low], [dict get $result levels vcs_on_v low])}]
    set vcs_high [expr {max([dict get $result levels vcs_off_v high], [dict get $result levels vcs_on_v high])}]
    dict set result codes VCS_LO_RESET [lindex [code_span $vcs_low] 0]
    dict set result codes VCS_HI_RESET [lindex [code_span $vcs_high] 1]
    dict set result codes VED_QUIET_MAX [lindex [code_span [dict get $result levels ved_off_v high]] 1]

    set key ref_amp_rise_codes
    set ideal [expr {[lindex [extremes $healthy $key] 0] * [lindex [dict get $result tone $key] 0] \
        * [lindex [dict get $result vswr $key] 0]}]
    lassign [fit [values $samples $key]] mean sigma
    set least_reference [expr {$ideal * [lindex [dict get $result mismatch $key] 0]}]
    set scaled [expr {$ideal / [dict get $nominal $key]}]
    dict set result levels $key [dict create low $least_reference healthy_low [expr {$scaled * $mean}] \
        sigma [expr {$scaled * $sigma}]]
    set reference_code [expr {int(floor([least_reading $least_reference]))}]
    if {$reference_code < 1} {
        error "the least reference rise of $least_reference codes is inside the ADC's difference error"
    }
    dict set result codes REF_RISE_MIN_RESET $reference_code

    # field runs that a window without the stored reading would flag
    foreach {set low high} {production RATIO_LO_RESET RATIO_HI_RESET no_reference NOREF_LO_RESET NOREF_HI_RESET} {
        set outside {}
        dict for {name figures} [dict get $sets field] {
            set code [judge::ratio_code [dict get $figures rise_ratio] 1.0]
            if {$code < [dict get $result codes $low] || $code > [dict get $result codes $high]} {
                lappend outside $name
            }
        }
        dict set result $set outside $outside
    }

    dict set result codes AGREE_CODES [expr {2 * $inl}]
    set drift [drift_codes [dict get $sets noise]]
    dict set result noise drift $drift
    dict set result codes GUARD_CODES [guard_codes $noise_codes $drift]

    # the ratio's healthy ends and spread under mismatch at their own crossings, for the distances
    set ratio_level [dict create]
    foreach at $ends side {low high} index {0 1} {
        lassign [fit [values [runs_at $spread $at *sample_*] rise_ratio]] mean sigma
        set middle [dict get $healthy $at rise_ratio]
        set tone_end [lindex [dict get $end_factors $at tone] $index]
        set total [expr {sqrt($sigma ** 2 + ([dict get $end_factors $at noise] * $mean) ** 2)}]
        dict set ratio_level healthy_$side [expr {$tone_end * $mean}]
        dict set ratio_level sigma_$side [expr {$tone_end * $total}]
    }
    dict set result levels rise_ratio $ratio_level
    dict set result distances [distances $result]
    return $result
}

# Each limit that carries mismatch, as its distance in sigma from the nearest healthy extreme to the
# level where the worst reading first reaches it.
proc windows::distances {result} {
    variable ratio_one
    variable scale_error
    variable difference_lsb
    set codes [dict get $result codes]
    set levels [dict get $result levels]
    set distances [dict create]

    set floor [code_floor_volts [dict get $codes VCS_LO_RESET]]
    set ceiling [code_ceiling_volts [dict get $codes VCS_HI_RESET]]
    set low ""
    set high ""
    foreach key {vcs_off_v vcs_on_v} {
        set level [dict get $levels $key]
        set down [expr {([dict get $level healthy_low] - $floor) / [dict get $level sigma]}]
        set up [expr {($ceiling - [dict get $level healthy_high]) / [dict get $level sigma]}]
        set low [expr {$low eq "" ? $down : min($low, $down)}]
        set high [expr {$high eq "" ? $up : min($high, $up)}]
    }
    dict set distances VCS_LO_RESET $low
    dict set distances VCS_HI_RESET $high

    set level [dict get $levels ref_amp_rise_codes]
    set least [expr {([dict get $codes REF_RISE_MIN_RESET] + $difference_lsb) * (1 + $scale_error)}]
    dict set distances REF_RISE_MIN_RESET [expr {([dict get $level healthy_low] - $least) / [dict get $level sigma]}]

    set level [dict get $levels rise_ratio]
    lassign [dict get $result production guard] down up
    set lowest [expr {([dict get $codes RATIO_LO_RESET] - 0.5) / ($ratio_one * $down)}]
    set highest [expr {([dict get $codes RATIO_HI_RESET] + 0.5) / ($ratio_one * $up)}]
    dict set distances RATIO_LO_RESET [expr {([dict get $level healthy_low] - $lowest) / [dict get $level sigma_low]}]
    dict set distances RATIO_HI_RESET [expr {($highest - [dict get $level healthy_high]) / [dict get $level sigma_high]}]
    return $distances
}

# FIELD TRIPS

# The VSWR changes that the field window judges: each phase of the circle against a reading stored at
# 50 ohm and against one stored at the phase of least rise, as rows {phase ratio change_db trips
# change_db trips}. The readings are those of an ideal ADC.
proc windows::trips {vswr typical codes} {
    set runs [dict create 50ohm $typical]
    set least ""
    foreach {name figures} $vswr {
        if {![regexp {_vswr_phase_([0-9.]+)$} $name -> phase]} {
            error "the run $name has no phase on the circle"
        }
        set phase [expr {round($phase)}]
        dict set runs $phase $figures
        if {$least eq "" || [dict get $figures amp_rise_codes] < [dict get $runs $least amp_rise_codes]} {
            set least $phase
        }
    }
    set rows {}
    set stored [list 50ohm $least]
    dict for {name figures} $runs {
        set row [list $name [dict get $figures rise_ratio]]
        foreach at $stored {
            set own [judge::ratio_code [dict get $runs $at rise_ratio] 1.0]
            set code [judge::ratio_code [dict get $figures rise_ratio] 1.0]
            lassign [judge::bounds $codes field $own] low high
            set scaled [expr {$judge::ratio_one * $code}]
            lappend row [expr {20 * log10(double([dict get $figures rise_ratio]) / [dict get $runs $at rise_ratio])}] \
                [expr {$scaled < $low || $scaled > $high}]
        }
        lappend rows $row
    }
    list $least $rows
}

# The reading noise section of the record: the budget, the guard band and each case's figures.
proc windows::noise_text {noise derived guard} {
    variable noise_mv
    variable range_quantile
    variable readings
    set text "Every VED and VEDREF reading carries the difference stage's noise, an estimate from .noise\n"
    append text "(reading_noise, 1 kHz to 1 GHz with ED_SAMPLE low), and its held sample drifts on leakage. Each\n"
    append text "case's figures go to model/reading_noise.svh, which bist_tb's quiet tests draw from. make windows\n"
    append text [format "derives the guard band and the windows for a budget of %.1f mV (%.2f codes) a reading, which every\nrun below stays within.\n" \
        $noise_mv [dict get $derived codes]]
    append text "\nThe four pair means of a healthy part differ by the ADC's difference error on two means, by the\n"
    append text [format "range that noise leaves on four means, taken at %.2f sigma of one mean (exceeded in one attempt of\n" $range_quantile]
    append text "ten, so that all four attempts fail in one test of ten thousand), in root sum of squares, and by the\n"
    append text [format "worst drift over the %d readings of a pulse (%.2f codes). That gives GUARD_CODES = %d.\n" \
        $readings [dict get $derived drift] $guard]
    append text "\n| Case | VED (mV rms) | VEDREF (mV rms) | VED drift (mV in 20 us) | VEDREF drift (mV in 20 us) |\n"
    append text "|---|---|---|---|---|\n"
    foreach {name row} $noise {
        append text [format "| %s | %.3f | %.3f | %+.3f | %+.3f |\n" $name {*}$row]
    }
    append text "\n"
    return $text
}

# The noise step alone: the guard band in the header and the record's reading noise section and
# GUARD_CODES row, the rest as the last whole run left them, with a note that says so.
proc windows::update_noise {header record noise} {
    set derived [dict create codes [noise_codes $noise] drift [drift_codes $noise]]
    set guard [guard_codes [dict get $derived codes] [dict get $derived drift]]
    set text [runs::read_file $header]
    if {![regsub {GUARD_CODES = 10'd\d+;} $text "GUARD_CODES = 10'd$guard;" text]} {
        error "$header has no GUARD_CODES"
    }
    runs::write_file $header $text
    set text [runs::read_file $record]
    if {![regsub {\| GUARD_CODES \| \d+ \|} $text "| GUARD_CODES | $guard |" text]} {
        error "$record has no GUARD_CODES row"
    }
    set section "## Reading noise\n\n[noise_text $noise $derived $guard]"
    append section "The guard band and the table above come from `tclsh bist/windows.tcl noise` alone. The other\n"
    append section "codes, the runs and the ratio windows above, and model/cases.svh, come from the last whole run,\n"
    append section "on the circuit before the detector's bias filter and without the reading noise.\n\n"
    if {[regexp -indices {## Reading noise\n.*?(?=\n## )} $text range]} {
        set text [string replace $text [lindex $range 0] [lindex $range 1] [string trimright $section "\n"]]
    } elseif {![regsub {## Model cases} $text "[string map {& \\& \\ \\\\} $section]## Model cases" text]} {
        error "$record has no section to put the reading noise before"
    }
    runs::write_file $record $text
    return $guard
}

# OUTPUT

proc windows::write_header {path codes} {
    variable header_names
    set channel [open $path w]
    puts $channel "// Generated by bist/windows.tcl (make windows) from tone_step runs; do not edit."
    foreach name $header_names {
        puts $channel "localparam logic \[9:0\] $name = 10'd[dict get $codes $name];"
    }
    close $channel
}

proc windows::db {value} {
    format %+.2f [expr {20 * log10($value)}]
}

proc windows::run_rows {channel runs source} {
    foreach {name figures} $runs {
        puts $channel [format "| %s | %s | %.4f | %.4f | %.4f | %.1f | %.1f | %.4f |" $name $source \
            [dict get $figures vcs_off_v] [dict get $figures vcs_on_v] [dict get $figures ved_off_v] \
            [dict get $figures amp_rise_codes] [dict get $figures ref_amp_rise_codes] [dict get $figures rise_ratio]]
    }
}

proc windows::sample_row {channel label runs nominal key} {
    lassign [fit [values $runs $key]] mean sigma
    lassign [extremes $runs $key] least most
    puts $channel [format "| %s | %s | %.5g | %.5g | %.5g | %.5g | %.3g | %.2f |" $label $key [dict get $nominal $key] \
        $least $most $mean $sigma [expr {100 * $sigma / $mean}]]
}

proc windows::write_record {path made commands sets result} {
    variable samples
    variable sigmas
    variable field
    variable ends
    variable ratio_one
    variable difference_lsb
    set codes [dict get $result codes]
    set channel [open $path w]

    puts $channel "# Pass windows\n"
    puts $channel "The controller judges a part by the ratio of VED's amplified rise to VEDREF's, both read in ADC"
    puts $channel "codes, and by three levels that every mode shares: Vcs, VEDRAW with the tone off and the"
    puts $channel "reference rise. Its reset codes in rtl/bist_windows.svh are derived here from tone_step, the"
    puts $channel "bench that measures what the controller reads. This file, the header and model/cases.svh are"
    puts $channel "written by `make windows` (bist/windows.tcl).\n"

    puts $channel "| Code | Value | Meaning |"
    puts $channel "|---|---|---|"
    foreach {name meaning} {
        VCS_LO_RESET "Vcs below it reads dead"
        VCS_HI_RESET "Vcs above it reads overcurrent"
        VED_QUIET_MAX "VEDRAW with the tone off above it reads inconclusive (a received signal)"
        AGREE_CODES "the two tone-off readings of Vcs and of VEDRAW agree within it"
        GUARD_CODES "the pair means of the tone-on VED readings agree within it"
        REF_RISE_MIN_RESET "VEDREF's amplified rise below it reads no_tone"
        RATIO_LO_RESET "production window on the ratio code, low end"
        RATIO_HI_RESET "production window on the ratio code, high end"
        FIELD_LO_RESET "field window, low end, in 1/256 of the stored ratio"
        FIELD_HI_RESET "field window, high end, in 1/256 of the stored ratio"
        NOREF_LO_RESET "no_reference window on the ratio code, low end"
        NOREF_HI_RESET "no_reference window on the ratio code, high end"
    } {
        puts $channel "| $name | [dict get $codes $name] | $meaning |"
    }

    puts $channel "\n## Runs\n"
    lassign $ends low_end high_end
    set spread [dict get $sets spread]
    puts $channel "Every run below is tone_step on a 50 ohm board unless its name says otherwise, on the rejoined"
    puts $channel "extraction unless it is marked schematic. The field runs are the references at 27 C and 1.2 V and"
    puts $channel "the spread corners of signoff/field/field.toml, which take tt, ss and ff, and ss and ff against"
    puts $channel "their passives, to both supply and both temperature ends. The tone level runs at +-1.5 dB at tt"
    puts $channel "and at the crossings where the ratio reads lowest and highest ($low_end and $high_end), and"
    puts $channel "the board at eight phases of the 2:1 VSWR circle, 45 deg apart, at tt."
    puts $channel ""
    puts $channel "The ratio's mismatch ran [dict size [runs_at $spread $high_end *sample_*]] fixed-seed samples at $low_end and at $high_end, without"
    puts $channel "the ADC's track phases, and each end of the production window takes the spread of its own"
    puts $channel "crossing. The levels (Vcs, VEDRAW and the reference rise) take [dict size [dict get $sets mismatch]] fixed-seed samples at tt on"
    puts $channel "the schematic, against the schematic's own nominal run. Its ratio differs from the extraction's"
    puts $channel [format "(%.4f against %.4f at tt), so mismatch scales a rise by its fraction of the nominal run and" \
        [dict get [typical [dict get $sets schematic]] rise_ratio] [dict get [typical [dict get $sets corners]] rise_ratio]]
    puts $channel "shifts a level. The rises take the widest of the three sample sets. Rises are in ideal ADC codes"
    puts $channel "(1.0 V over 1024), and the ratio is rise_ratio.\n"
    puts $channel "| Run | Netlist | Vcs off (V) | Vcs on (V) | VEDRAW off (V) | VED rise | VEDREF rise | Ratio |"
    puts $channel "|---|---|---|---|---|---|---|---|"
    foreach set {corners field tone vswr} {
        run_rows $channel [dict get $sets $set] extraction
    }
    run_rows $channel [dict get $sets schematic] schematic

    puts $channel "\nThe mismatch samples are fitted with a normal distribution. Each mismatch spread below is"
    puts $channel "$sigmas sigma of that fit, taken against the nominal run of the same netlist and crossing.\n"
    puts $channel "| Samples | Figure | Nominal | Least | Most | Mean | Sigma | Sigma (%) |"
    puts $channel "|---|---|---|---|---|---|---|---|"
    set nominal [typical [dict get $sets schematic]]
    foreach key {vcs_off_v vcs_on_v ved_off_v amp_rise_codes ref_amp_rise_codes rise_ratio} {
        sample_row $channel "tt, schematic" [dict get $sets mismatch] $nominal $key
    }
    set healthy [dict merge [dict get $sets corners] [dict get $sets field]]
    foreach at $ends {
        foreach key {amp_rise_codes ref_amp_rise_codes rise_ratio} {
            sample_row $channel "$at, extraction" [runs_at $spread $at *sample_*] [dict get $healthy $at] $key
        }
    }

    puts $channel "\n## Levels\n"
    puts $channel "Vcs (both tone states), VEDRAW with the tone off and the reference rise are judged in every"
    puts $channel "mode, so their spread is taken over every healthy run: the extremes of the corners, crossings and"
    puts $channel "field runs, shifted by the worst that the tone level does at tt and at the ratio's ends, by the"
    puts $channel "worst that the board does at tt and by $sigmas sigma of mismatch. A level's code holds every code"
    puts $channel "that the ADC (1.0 V full scale +-1 %, INL +-2 LSB) can give inside that spread. The reference"
    puts $channel "rise is a difference of two codes and carries the full-scale error and the difference error of"
    puts $channel "+-$difference_lsb LSB.\n"
    puts $channel "| Level | Spread | Code |"
    puts $channel "|---|---|---|"
    set levels [dict get $result levels]
    set low [expr {min([dict get $levels vcs_off_v low], [dict get $levels vcs_on_v low])}]
    set high [expr {max([dict get $levels vcs_off_v high], [dict get $levels vcs_on_v high])}]
    puts $channel [format "| Vcs, least | %.4f V | VCS_LO_RESET = %d |" $low [dict get $codes VCS_LO_RESET]]
    puts $channel [format "| Vcs, most | %.4f V | VCS_HI_RESET = %d |" $high [dict get $codes VCS_HI_RESET]]
    puts $channel [format "| VEDRAW with the tone off, most | %.4f V | VED_QUIET_MAX = %d |" \
        [dict get $levels ved_off_v high] [dict get $codes VED_QUIET_MAX]]
    puts $channel [format "| VEDREF rise, least | %.1f codes | REF_RISE_MIN_RESET = %d |" \
        [dict get $levels ref_amp_rise_codes low] [dict get $codes REF_RISE_MIN_RESET]]

    puts $channel "\n## Ratio windows\n"
    puts $channel "Each window spans the ratio over its set and is then widened by the ADC's difference error of"
    puts $channel "+-$difference_lsb LSB on both rises, taken at the least rises that the set holds (and at 1 % full-scale"
    puts $channel "error, which otherwise cancels in the ratio). Codes are rounded outward."
    set spans [concat [dict get $result production rises] [dict get $result no_reference rises] [dict get $result field rises]]
    set wide [lsort -real [lmap span $spans {expr {$span >= 100 ? $span : [continue]}}]]
    if {[llength $wide] > 0} {
        puts $channel "Note that the ADC's figure is given for two codes less than 100 apart, and that the least rises"
        puts $channel [format "of %.1f codes and more below are larger. The figure is used there as it stands." [lindex $wide 0]]
    }
    puts $channel ""
    puts $channel "- Production: every healthy run on a 50 ohm board (the corners, the crossings and the field runs),"
    puts $channel "  each end scaled by the tone level's worst effect and by $sigmas sigma of mismatch and one test's"
    puts $channel "  reading noise in root sum of squares, both at the crossing that holds it."
    puts $channel "- No reference: production scaled by the 2:1 circle's span, each phase's ratio against the"
    puts $channel "  50 ohm ratio at tt."
    puts $channel "- Field: each process's spread corners against its own reference at 27 C and 1.2 V, the worst"
    puts $channel "  over the processes, scaled by the ratio's widest change from one end of the tone's range to the"
    puts $channel "  other (at tt or at either end of the production span), since the stored and the present"
    puts $channel "  reading can each see any tone level. Mismatch does not enter, because the part is its own"
    puts $channel "  reference, but the least rises include it and the circle's lowest phase, since the part's own"
    puts $channel "  board can be anywhere on the circle. The difference error enters twice (the stored and the"
    puts $channel "  present reading), in root sum of squares with $sigmas sigma of both readings' noise, and the"
    puts $channel "  rounding of both ratio codes once each. The noise is taken at the least rises of the field runs"
    puts $channel "  with the tone at its low end on a 50 ohm board, not at the circle's lowest phase.\n"
    set production [dict get $result production]
    set noref [dict get $result no_reference]
    set fielded [dict get $result field]
    lassign [dict get $fielded change] change_low change_high low_at high_at
    puts $channel "| Set | Ratio span | Least VED rise | Least VEDREF rise | Guard | Window | Window (dB) |"
    puts $channel "|---|---|---|---|---|---|---|"
    foreach {label set lo hi unit} [list Production $production RATIO_LO_RESET RATIO_HI_RESET $ratio_one \
            "No reference" $noref NOREF_LO_RESET NOREF_HI_RESET $ratio_one] {
        lassign [dict get $set rise_ratio] low high
        lassign [dict get $set rises] rise reference
        lassign [dict get $set guard] down up
        set code_low [dict get $codes $lo]
        set code_high [dict get $codes $hi]
        set centre [expr {sqrt(double($code_low) * $code_high)}]
        puts $channel [format "| %s | %.4f to %.4f | %.1f | %.1f | %s / %s dB | %d to %d | +-%.2f about %.4f |" \
            $label $low $high $rise $reference [db $down] [db $up] $code_low $code_high \
            [expr {10 * log10(double($code_high) / $code_low)}] [expr {$centre / $ratio_one}]]
    }
    lassign [dict get $fielded rise_ratio] low high
    lassign [dict get $fielded rises] rise reference
    lassign [dict get $fielded guard] down up
    puts $channel [format "| Field | %.4f to %.4f of own | %.1f | %.1f | %s / %s dB | %d to %d | %s / %s around own |" \
        $low $high $rise $reference [db $down] [db $up] [dict get $codes FIELD_LO_RESET] [dict get $codes FIELD_HI_RESET] \
        [db [expr {[dict get $codes FIELD_LO_RESET] / double($ratio_one)}]] \
        [db [expr {[dict get $codes FIELD_HI_RESET] / double($ratio_one)}]]]
    lassign [dict get $production extremes] least least_at most most_at
    set at_least [dict get $production ends $least_at]
    set at_most [dict get $production ends $most_at]
    puts $channel [format "\nThe healthy runs on a 50 ohm board read a ratio of %.4f (%s) to %.4f (%s)." \
        $least $least_at $most $most_at]
    puts $channel [format "At %s the tone's level moves the ratio by %s dB and %s sigma of mismatch by %s dB," \
        $least_at [db [lindex [dict get $at_least tone] 0]] $sigmas [db [lindex [dict get $at_least mismatch] 0]]]
    puts $channel [format "and at %s by %s dB and %s dB." $most_at \
        [db [lindex [dict get $at_most tone] 1]] [db [lindex [dict get $at_most mismatch] 1]]]
    lassign [dict get $fielded level] level_fall level_grow
    puts $channel [format "\nThe field's worst changes are %s dB at %s and %s dB at %s." \
        [db $change_low] $low_at [db $change_high] $high_at]
    puts $channel [format "The tone's range moves the ratio by %s / %s dB, and rounding the ratio codes at the least ratio" \
        [db $level_fall] [db $level_grow]]
    puts $channel [format "(%.3f) moves it by %s / %s dB." [dict get $fielded least_ratio] \
        [db [lindex [dict get $fielded rounding] 0]] [db [lindex [dict get $fielded rounding] 1]]]
    foreach {set label} {production "the production window" no_reference "the no_reference window"} {
        set outside [dict get $result $set outside]
        if {[llength $outside] == 0} {
            puts $channel "Every field run reads inside $label on ideal codes."
        } else {
            puts $channel "The field runs [join $outside {, }] read outside $label on ideal codes."
        }
    }
    puts $channel "\n| Field reference | Ratio | Spread corners (change in dB) |"
    puts $channel "|---|---|---|"
    set healthy [dict merge [dict get $sets corners] [dict get $sets field]]
    foreach {reference corners} $field {
        set own [dict get $healthy $reference rise_ratio]
        set cells [lmap corner $corners {
            format "%s %s" $corner [db [expr {[dict get $healthy $corner rise_ratio] / $own}]]
        }]
        puts $channel [format "| %s | %.4f | %s |" $reference $own [join $cells {, }]]
    }

    puts $channel "\n## Distance from healthy parts\n"
    puts $channel "For each limit that carries mismatch, the distance in sigma of the mismatch fit from the nearest"
    puts $channel "healthy extreme without mismatch (the fitted mean's offset included) to the level at which the"
    puts $channel "ADC's worst reading first reaches the limit. The ratio's ends take the samples and the tone level"
    puts $channel "of their own crossings ($low_end and $high_end).\n"
    puts $channel "| Limit | Code | Sigma | Distance (sigma) |"
    puts $channel "|---|---|---|---|"
    set distances [dict get $result distances]
    set sigma_vcs [expr {max([dict get $levels vcs_off_v sigma], [dict get $levels vcs_on_v sigma])}]
    foreach {name sigma} [list VCS_LO_RESET [format "%.2f mV" [expr {1e3 * $sigma_vcs}]] \
            VCS_HI_RESET [format "%.2f mV" [expr {1e3 * $sigma_vcs}]] \
            REF_RISE_MIN_RESET [format "%.2f codes" [dict get $levels ref_amp_rise_codes sigma]] \
            RATIO_LO_RESET [format "%.4f" [dict get $levels rise_ratio sigma_low]] \
            RATIO_HI_RESET [format "%.4f" [dict get $levels rise_ratio sigma_high]]] {
        puts $channel [format "| %s | %d | %s | %.2f |" $name [dict get $codes $name] $sigma [dict get $distances $name]]
    }

    lassign [trips [dict get $sets vswr] [typical [dict get $sets corners]] $codes] least rows
    puts $channel "\n## VSWR change in field mode\n"
    puts $channel "A change of the antenna's impedance after the reading was stored moves the ratio. The table gives"
    puts $channel "each phase of the 2:1 circle at tt on the extraction against a reading stored at 50 ohm, and"
    puts $channel "against one stored at $least deg, the phase of least rise. The change is 20 log10 of the ratio"
    puts $channel "over the stored ratio, and a trip is judged as the controller does, on ideal ADC codes.\n"
    puts $channel "| Board now | Ratio | Against 50 ohm (dB) | Trips | Against $least deg (dB) | Trips |"
    puts $channel "|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row name ratio first first_trips second second_trips
        set label [expr {$name eq "50ohm" ? "50 ohm" : "$name deg"}]
        puts $channel [format "| %s | %.4f | %+.2f | %s | %+.2f | %s |" $label $ratio $first \
            [expr {$first_trips ? "yes" : "no"}] $second [expr {$second_trips ? "yes" : "no"}]]
    }

    puts $channel "\n## Amplified rises\n"
    puts $channel "The highest level on each difference stage's output is its highest pedestal plus its largest rise"
    puts $channel "over every healthy run, the tone level, the board and mismatch. It must stay below 0.99 V, the"
    puts $channel "ADC's full scale less its 1 % error.\n"
    puts $channel "| Output | Least rise (codes) | Largest rise (codes) | Highest pedestal (V) | Highest level (V) |"
    puts $channel "|---|---|---|---|---|"
    foreach {label key pedestal} {VED amp_rise_codes pedestal_v VEDREF ref_amp_rise_codes ref_pedestal_v} {
        lassign [extremes $healthy $key] low high
        set fall [expr {[lindex [dict get $result tone $key] 0] * [lindex [dict get $result vswr $key] 0] \
            * [lindex [dict get $result mismatch $key] 0]}]
        set grow [expr {[lindex [dict get $result tone $key] 1] * [lindex [dict get $result vswr $key] 1] \
            * [lindex [dict get $result mismatch $key] 1]}]
        set top [lindex [extremes $healthy $pedestal] 1]
        set most [expr {$high * $grow}]
        set level [expr {$top + $most / 1024.0}]
        puts $channel [format "| %s | %.1f | %.1f | %.4f | %.4f |" $label [expr {$low * $fall}] $most $top $level]
        if {$level >= 0.99} {
            set at [lindex [lsort -real -stride 2 -index 1 [concat {*}[lmap {name figures} $healthy {list $name [dict get $figures $key]}]]] end-1]
            lappend over [format "%s reaches %.3f V with its largest rise (at %s), the tone at +1.5 dB, the\nboard at the circle's highest phase and %s sigma of mismatch stacked" $label $level $at $sigmas]
        }
    }
    if {[info exists over]} {
        puts $channel "\n[join $over {, and }].\nSuch a reading would clip at the ADC's top code."
    }

    puts $channel "\n## Reading noise\n"
    puts -nonewline $channel [noise_text [dict get $sets noise] [dict get $result noise] [dict get $codes GUARD_CODES]]
    puts $channel [format "One test's ratio scatters by %.2f %% at %s and %.2f %% at %s (one sigma), and by %.2f %% at" \
        [expr {100 * [dict get $result production ends $low_end noise]}] $low_end \
        [expr {100 * [dict get $result production ends $high_end noise]}] $high_end \
        [expr {100 * [lindex [dict get $result field noise] 2]}]]
    puts $channel [format "the least field rises (%.1f and %.1f codes)." {*}[lrange [dict get $result field noise] 0 1]]

    puts $channel "\n## Model cases\n"
    puts $channel "The model bench ran on the extraction at every corner and crossing and at each field reference."
    puts $channel "Its fitted parameters are written to model/cases.svh, one case a corner by its name, which gives"
    puts $channel "bist_tb its healthy parts and a part's own reading at its process at 27 C."
    puts $channel "\nMade by `$made` from these runs:\n"
    foreach command $commands {
        puts $channel "    $command"
    }
    close $channel
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv step cores
    set names {all read corners tone vswr field schematic mismatch spread noise model}
    if {$step ni $names} {
        puts stderr "usage: tclsh bist/windows.tcl [join $names |] \[CORES\]"
        exit 2
    }
    if {$cores eq ""} {
        set cores 3
    }
    cd [file dirname [file dirname [file normalize [info script]]]]
    set corners {}
    foreach path [list signoff/crestsense.limits.toml $crossings::config] {
        set channel [open $path]
        lappend corners {*}[lmap row [crossings::read_corners [read $channel]] {lindex $row 0}]
        close $channel
    }
    set run_sets [windows::run_sets $corners]
    if {$step eq "noise"} {
        # the reading noise of the present case list alone
        windows::run [list [lsearch -inline -index 0 $run_sets noise]] $cores
        if {[catch {
            set channel [open model/cases.svh]
            set names [lmap entry [bist_tb::read_cases [read $channel]] {lindex $entry 1}]
            close $channel
            set noise [windows::read_noise $names]
            windows::write_noise model/reading_noise.svh $noise
            set guard [windows::update_noise rtl/bist_windows.svh doc/windows.md $noise]
        } message]} {
            puts stderr "windows: $message"
            exit 1
        }
        puts "windows: GUARD_CODES $guard"
        exit 0
    }
    if {$step ni {all read}} {
        # one set alone, to be read later
        windows::run [list [lsearch -inline -index 0 $run_sets $step]] $cores
        exit 0
    }
    if {$step eq "all"} {
        set commands [windows::run $run_sets $cores]
    } else {
        # the folders read are those that these commands write
        set commands [lmap set $run_sets {join [windows::command $set $cores]}]
    }
    if {[catch {
        set sets [dict create]
        foreach set $run_sets {
            if {[lindex $set 2] eq "tone_step"} {
                dict set sets [lindex $set 0] [windows::read_set [lindex $set 0]]
            }
        }
        dict set sets mismatch [windows::sample_runs [dict get $sets mismatch] $windows::samples]
        foreach at $windows::ends {
            windows::sample_runs [windows::runs_at [dict get $sets spread] $at *] $windows::end_samples
        }
        set models [windows::read_models [windows::model_corners $corners]]
        set noise [windows::read_noise [windows::model_corners $corners]]
        dict set sets noise $noise
        set result [windows::derive $sets]
        set codes [dict get $result codes]
        windows::write_header rtl/bist_windows.svh $codes
        windows::write_record doc/windows.md "tclsh bist/windows.tcl $step $cores" $commands $sets $result
        windows::write_cases model/cases.svh $models
        windows::write_noise model/reading_noise.svh $noise
    } message]} {
        puts stderr "windows: $message"
        exit 1
    }
    puts "windows: [join [lmap name $windows::header_names {list $name [dict get $codes $name]}] {, }]"
}
