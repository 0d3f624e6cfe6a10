source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bench runs.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bist crossings.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bench post.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable levels {-40 -35 -30 -27 -24 -21 -18 -15 -12} ;# dBm available from the board source
    variable tone_peak 0.25                               ;# V EMF on TONE, board source off
    variable iref_set 600e-6
    variable jobs 2
    variable two_tone_dbm -25.0                           ;# dBm available from the board source, each tone
    variable two_tone_window {115e-9 315e-9}              ;# s, two periods of the 10 MHz grid
    variable small_signal_stop 15e-9                      ;# s, end of the two-tone run's single -40 dBm tone
    variable samples 256
    variable order {H_SOURCE H_TONE GAIN_DB OUT_SAT SHARPNESS AM_PM I_PER_IREF I_OFFSET I_RF VCS_SLOPE VCS_OFFSET
                    TAU_CS_NS VED_ZERO VED_SLOPE VED_KNEE TAU_ED_NS H_REF DS_GAIN PEDESTAL REF_SLOPE REF_KNEE}
    # tone_step's figures, at the nominal tone and at its worst case
    variable tone_figures {tone_rise_mv ref_rise_mv vcs_off_v vcs_on_v amp_rise_codes ref_amp_rise_codes rise_ratio
                           amp_top_v ref_amp_top_v m2_margin_v follower_margin_pct ref_follower_margin_pct gain_vs_ac_db}
    # tone_step's ADC track phases, which the model's runs leave out
    variable track_figures {settle_vcs_mv settle_vedraw_mv settle_ved_mv settle_vedref_mv}
    # the model's tone step against tone_step's
    variable step_figures {tone_rise_mv ref_rise_mv vcs_off_v vcs_on_v amp_rise_codes ref_amp_rise_codes rise_ratio}
    # envelope-detector segments: EMF peak and end, the first two read as tone_step reads the tone
    variable segments {{0.0 40e-9} {0.2 190e-9} {0.05 290e-9} {0.1 390e-9} {0.15 490e-9} {0.3 590e-9}}
    variable creep_window 30e-9                           ;# s, a level's drift is read over this
}

# ONE FOLDER A RUN

proc model::prepare {folder deck values} {
    variable root
    file mkdir $folder
    runs::write_file [file join $folder run.sp] [fill [runs::read_file [file join $root bench $deck]] $values]
    return $folder
}

# Runs the deck in each folder, a few at once, and fails on the first run that did not finish clean.
proc model::run_decks {folders} {
    variable jobs
    set status [runs::run_decks $folders $jobs]
    foreach folder $folders {
        set log [file join $folder run.log]
        set errors [log_errors [runs::read_file $log]]
        if {[llength $errors] > 0} {
            error "[lindex $errors 0] (see $log)"
        }
        if {[dict get $status $folder] ne "0"} {
            error "ngspice ended with '[dict get $status $folder]' (see $log)"
        }
    }
}

proc model::table {folder name} {
    measure::read_table [file join $folder $name]
}

# SELF-TEST TONE
# tone_step itself runs here, at the nominal tone and at its worst case. The nominal run gives the tone
# step that the model is judged against, and the worst case the margins and the amplified level that
# CI holds at every corner. The worst case runs at the worst phase on the circle only; make crossings
# runs all eight.

# tone_step's deck for a folder of its own, with the tone's peak and the board's point on the circle.
# The ADC track phases are switched off, since tone_step itself prints their figures at every corner.
proc model::tone_deck {text peak vswr phase} {
    set includes [list ".include spice/crestsense.sp" ".include \$SIGNOFF_HEADER\n.include \$SIGNOFF_NETLIST\n.include \$ROOT/spice/crestsense.sp" \
        ".include bench/board.sp" ".include \$ROOT/bench/board.sp"]
    foreach {pattern replacement} [list {^\.param tone_peak=\S+$} ".param tone_peak=$peak" \
            {^\.param vswr=\S+ vswr_phase=\S+$} ".param vswr=$vswr vswr_phase=$phase" \
            {^\.control$} ".control\nset num_threads=1" \
            {^\.param adc_settling=1$} ".param adc_settling=0"] {
        if {[regsub -line -all $pattern $text $replacement text] != 1} {
            error "the tone_step deck has no single line '$pattern'"
        }
    }
    foreach {line -} $includes {
        if {[string first $line $text] < 0} {
            error "the tone_step deck has no line '$line'"
        }
    }
    string map $includes $text
}

# The figures that post.tcl printed for a tone_step run, each of the named ones once.
proc model::tone_figures {text names} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "'$line' is no figure"
            }
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "tone_step printed no $name"
        }
    }
    return $figures
}

# The least of each margin over the worst-case runs, each a dict of figures.
proc model::least_margins {runs} {
    if {[llength $runs] == 0} {
        error "no worst-case tone run"
    }
    set least [dict create]
    foreach figures $runs {
        foreach name {m2_margin_v follower_margin_pct ref_follower_margin_pct} {
            set value [dict get $figures $name]
            if {![dict exists $least $name] || $value < [dict get $least $name]} {
                dict set least $name $value
            }
        }
    }
    return $least
}

# The higher of the two amplified outputs with the tone on, over the worst-case runs.
proc model::amp_top {runs} {
    if {[llength $runs] == 0} {
        error "no worst-case tone run"
    }
    set top ""
    foreach figures $runs {
        foreach name {amp_top_v ref_amp_top_v} {
            set value [dict get $figures $name]
            if {$top eq "" || $value > $top} {
                set top $value
            }
        }
    }
    return $top
}

# The names of the figures that post.tcl reported as not measured. Any other line on its error
# output fails.
proc model::unmeasured {text} {
    set names {}
    foreach line [split [string trim $text] "\n"] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+): not measured: } $line -> name]} {
            error "tone_step's post: $line"
        }
        lappend names $name
    }
    return $names
}

# post.tcl fails each ADC settling figure, since those runs are off, and exits 1 for them. Any other
# figure that it could not measure fails the run.
proc model::tone_post {folder} {
    variable root
    variable tone_figures
    variable track_figures
    set errors [file join $folder post.err]
    set failed [catch {exec [info nameofexecutable] [file join $root bench post.tcl] tone_step $folder 2> $errors} printed]
    set names [unmeasured [runs::read_file $errors]]
    foreach name $names {
        if {$name ni $track_figures} {
            error "tone_step did not measure $name in $folder (see $errors)"
        }
    }
    if {$failed && [llength $names] == 0} {
        error "tone_step's figures in $folder: $printed"
    }
    tone_figures $printed $tone_figures
}

# BLOCK RUNS

# LNA current against the IREF pin current, and Vcs against the LNA current, over 50 to 150 % of
# the reference. The LNA current is the branch current of Ls.
proc model::dc_fit {folder} {
    variable iref_set
    set sweep [table $folder model_dc.dc.dat]
    set settings [measure::column $sweep i-sweep]
    set low [expr {0.5 * $iref_set * (1 - 1e-6)}]
    set high [expr {1.5 * $iref_set * (1 + 1e-6)}]
    lassign [select $settings [measure::column $sweep ipin] [measure::column $sweep ils] $low $high] pins currents
    set vcs [lindex [select $settings [measure::column $sweep ils] [measure::column $sweep v(vcs)] $low $high] 1]
    if {[llength $pins] < 10} {
        error "the IREF sweep holds [llength $pins] points between $low and $high A"
    }
    lassign [fit_line $pins $currents] per_iref offset
    lassign [fit_line $currents $vcs] slope vcs_offset
    set index [measure::point_at $settings $iref_set]
    dict create I_PER_IREF $per_iref I_OFFSET $offset VCS_SLOPE $slope VCS_OFFSET $vcs_offset \
        rfout_dc [lindex [measure::column $sweep v(rfout)] $index] refin_dc [lindex [measure::column $sweep refin] $index] \
        iref_pin [lindex [measure::column $sweep ipin] $index]
}

# Vcs after the load step at 400 to 401 ns, timed from the middle of the ramp. Vcs must have
# recovered from the ADC's reset before the step and settled again by the end.
proc model::isense_tau_ns {folder} {
    set run [table $folder model_isense.tran.dat]
    set times [measure::column $run time]
    set vcs [measure::column $run v(vcs)]
    set early [measure::mean $times $vcs 300e-9 350e-9]
    set before [measure::mean $times $vcs 350e-9 400e-9]
    set after [measure::mean $times $vcs 1.35e-6 1.4e-6]
    set late [measure::mean $times $vcs 1.25e-6 1.3e-6]
    if {abs($before - $early) > 0.01 * abs($after - $before)} {
        error "Vcs has not recovered within 1 % from the ADC's reset by the load step"
    }
    if {abs($after - $late) > 0.01 * abs($after - $before)} {
        error "Vcs has not settled within 1 % by the end of the step run"
    }
    expr {1e9 * [settling_time $times $vcs 400.5e-9 $before $after]}
}

# Each segment's 2.44 GHz amplitude at a detector's input and its raw level, both over the last
# periods. A level that still drifts by more than 1 % of its rise, or 0.2 mV, over the creep window
# fails.
proc model::segment_levels {times input raw} {
    variable segments
    variable tone
    variable creep_window
    set amplitudes {}
    set levels {}
    foreach segment $segments {
        set stop [lindex $segment 1]
        lappend amplitudes [measure::fourier_amplitude $times $input $tone {*}[tail $stop]]
        set level [measure::mean $times $raw {*}[tail $stop]]
        set earlier [measure::mean $times $raw {*}[tail [expr {$stop - $creep_window}]]]
        if {[llength $levels] > 0} {
            set allowed [expr {max(2e-4, 0.01 * abs($level - [lindex $levels 0]))}]
            if {abs($level - $earlier) > $allowed} {
                error [format "the raw level at %g V still drifts by %.3g mV at %g ns" [lindex $segment 0] \
                    [expr {1e3 * ($level - $earlier)}] [expr {1e9 * $stop}]]
            }
        }
        lappend levels $level
    }
    list $amplitudes $levels
}

# The detector law of each detector against the amplitude at its own input, the lag of VED on the
# step to 0.2 V and the difference stage on the same step. Both leaves idle at one level, so refdet
# takes VED_ZERO, and its own zero is left out.
proc model::envdet_fit {folder} {
    variable segments
    set run [table $folder model_envdet.tran.dat]
    set times [measure::column $run time]
    set fit [dict create]
    foreach {prefix input raw} {VED v(rfout) v(vedraw) REF v(refin) v(refraw)} {
        lassign [segment_levels $times [measure::column $run $input] [measure::column $run $raw]] amplitudes levels
        lassign [fit_detector $amplitudes $levels] zero slope knee
        if {$prefix eq "VED"} {
            dict set fit VED_ZERO $zero
        }
        dict set fit ${prefix}_SLOPE $slope
        dict set fit ${prefix}_KNEE $knee
    }
    set off [lindex $segments 0 1]
    set on [lindex $segments 1 1]
    set amplified [measure::column $run v(ved)]
    set tau [settling_time $times $amplified $off [measure::mean $times $amplified {*}[tail $off]] \
        [measure::mean $times $amplified {*}[tail $on]]]
    dict set fit TAU_ED_NS [expr {1e9 * $tau}]
    dict merge $fit [difference_fit $times [measure::column $run v(vedraw)] $amplified $off $on]
}

# The last periods before a time.
proc model::tail {stop} {
    variable tone
    variable periods
    list [expr {$stop - $periods / $tone}] $stop
}

# DS_GAIN, VED's rise over VEDRAW's from the end of the tone-off segment to the end of the step, and
# PEDESTAL, VED at the end of the tone-off segment, each the mean of the last periods.
proc model::difference_fit {times raw amplified off on} {
    variable tone
    variable periods
    if {$on - $off < $periods / $tone} {
        error "the difference stage's step does not follow its tone-off segment"
    }
    set raw_rise [expr {[measure::mean $times $raw {*}[tail $on]] - [measure::mean $times $raw {*}[tail $off]]}]
    set pedestal [measure::mean $times $amplified {*}[tail $off]]
    set rise [expr {[measure::mean $times $amplified {*}[tail $on]] - $pedestal}]
    if {$raw_rise <= 0.0} {
        error [format "VEDRAW does not rise on the difference stage's step (%.3g V)" $raw_rise]
    }
    set gain [expr {$rise / $raw_rise}]
    if {$gain <= 1.0} {
        error [format "the difference stage does not amplify (a gain of %.3g)" $gain]
    }
    dict create DS_GAIN $gain PEDESTAL $pedestal
}

# A tone's phasor over a window, as {real imaginary}: A sin(wt + phi) gives A cos(phi), A sin(phi).
proc model::phasor {times values frequency start stop} {
    lassign [measure::clip $times $values $start $stop] times values
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set sine [lmap t $times x $values {expr {$x * sin($omega * $t)}}]
    set cosine [lmap t $times x $values {expr {$x * cos($omega * $t)}}]
    set scale [expr {2.0 / ($stop - $start)}]
    list [expr {$scale * [measure::integral $times $sine]}] [expr {$scale * [measure::integral $times $cosine]}]
}

# REFIN against RFOUT over a run's last periods: the ratio of their amplitudes and the phase in
# degrees by which REFIN leads, within +-180. An RFOUT under 1 mV fails.
proc model::reference_drive {table stop} {
    variable tone
    set times [measure::column $table time]
    set rfout [measure::column $table v(rfout)]
    set refin [measure::column $table refin]
    lassign [phasor $times $rfout $tone {*}[tail $stop]] rfout_real rfout_imaginary
    lassign [phasor $times $refin $tone {*}[tail $stop]] refin_real refin_imaginary
    set magnitude [expr {hypot($rfout_real, $rfout_imaginary)}]
    if {$magnitude < 1e-3} {
        error "RFOUT carries no tone"
    }
    set phase [expr {atan2($refin_imaginary, $refin_real) - atan2($rfout_imaginary, $rfout_real)}]
    set phase [expr {atan2(sin($phase), cos($phase)) * 180.0 / acos(-1)}]
    list [expr {hypot($refin_real, $refin_imaginary) / $magnitude}] $phase
}

# refdet's input amplitude over a run's last periods.
proc model::refin_amplitude {table stop} {
    variable tone
    variable periods
    measure::fourier_amplitude [measure::column $table time] [measure::column $table refin] $tone \
        [expr {$stop - $periods / $tone}] $stop
}

# ICARUS

proc model::write_parameters {folder parameters} {
    variable order
    set text ""
    set include ""
    foreach name $order {
        set value [dict get $parameters $name]
        append text [format "%s %.8g\n" $name $value]
        append include [format "localparam real %s = %.10g;\n" $name $value]
    }
    runs::write_file [file join $folder params.txt] $text
    runs::write_file [file join $folder model_params.svh] $include
}

# The model's tone step from its file: Vcs and the raw levels with the tone off and on, the raw rises
# in mV, and the amplified outputs' tone-off levels and rises in ADC codes with the rises' ratio, as
# tone_step gives them.
proc model::model_tone {path emf} {
    set step [measure::read_table $path]
    set emfs [measure::column $step tone_emf]
    if {[llength $emfs] != 2 || [lindex $emfs 0] != 0.0 || abs([lindex $emfs 1] - $emf) > 1e-6 * abs($emf)} {
        error "the model's tone step in $path is not one from 0 to $emf V"
    }
    set states [dict create]
    foreach name {vcs ved refraw ved_amplified vedref} {
        set values [measure::column $step $name]
        foreach value $values {
            if {![finite $value]} {
                error "the model's tone step in $path holds '$value'"
            }
        }
        dict set states $name $values
    }
    lassign [dict get $states vcs] vcs_off vcs_on
    lassign [dict get $states ved] ved_off ved_on
    set figures [dict create vcs_off_v $vcs_off vcs_on_v $vcs_on ved_off_v $ved_off ved_on_v $ved_on \
        tone_rise_mv [expr {1e3 * ($ved_on - $ved_off)}]]
    lassign [dict get $states refraw] off on
    dict set figures ref_rise_mv [expr {1e3 * ($on - $off)}]
    foreach {prefix output} {"" ved_amplified ref_ vedref} {
        lassign [dict get $states $output] off on
        dict set figures ${prefix}pedestal_v $off
        dict set figures ${prefix}amp_rise_codes [expr {($on - $off) / $post::full_scale * $post::codes}]
    }
    dict set figures rise_ratio [post::ratio [dict get $figures amp_rise_codes] [dict get $figures ref_amp_rise_codes]]
    return $figures
}

# The model's sweep over the given levels, its two-tone envelope at one per-tone amplitude and its
# step of the tone from 0 to the given EMF.
proc model::run_model {folder powers amplitude tone_emf} {
    variable root
    variable samples
    runs::write_file [file join $folder model_levels.txt] "[join $powers \n]\n"
    set binary [file join $folder model_sweep.vvp]
    exec iverilog -g2012 -I $folder -o $binary [file join $root model crestsense_model.sv] \
        [file join $root model model_sweep.sv] >& [file join $folder iverilog.log]
    file delete [file join $folder model_tone.txt]
    exec vvp -n $binary +levels=[file join $folder model_levels.txt] +sweep=[file join $folder model_sweep.txt] \
        +envelope=[file join $folder model_envelope.txt] +tone_amplitude=$amplitude +samples=$samples \
        +tone_step=[file join $folder model_tone.txt] +tone_emf=$tone_emf >& [file join $folder vvp.log]
    set sweep [measure::read_table [file join $folder model_sweep.txt]]
    set printed [measure::column $sweep dbm]
    if {[llength $printed] != [llength $powers]} {
        error "the model printed [llength $printed] levels for [llength $powers]"
    }
    foreach power $powers level $printed {
        if {abs($power - $level) > 1e-3} {
            error "the model printed $level dBm for $power dBm"
        }
    }
    set envelope [measure::read_table [file join $folder model_envelope.txt]]
    set in_phase [measure::column $envelope rfout_i]
    if {[llength $in_phase] != $samples} {
        error "the model's envelope holds [llength $in_phase] samples, not $samples"
    }
    list [measure::column $sweep gain_db] [list $in_phase [measure::column $envelope rfout_q]] \
        [model_tone [file join $folder model_tone.txt] $tone_emf]
}

# The transistors' intercept over the two-tone window, after checking that its two halves agree.
proc model::transistor_iip3 {folder} {
    variable two_tone_dbm
    variable two_tone_window
    lassign $two_tone_window start stop
    set middle [expr {($start + $stop) / 2.0}]
    set run [table $folder two_tone.tran.dat]
    set first [tone_intercept_dbm $two_tone_dbm [tone_lines $run $start $middle]]
    set second [tone_intercept_dbm $two_tone_dbm [tone_lines $run $middle $stop]]
    if {abs($first - $second) > 0.2} {
        error [format "the two-tone has not settled: %.2f dBm in the first half of its window, %.2f dBm in the second" $first $second]
    }
    tone_intercept_dbm $two_tone_dbm [tone_lines $run $start $stop]
}

# TRANSIENT AGAINST AC

# Each run's transient gain less its own AC gain, post.tcl's gain_vs_ac_db: the -40 dBm level run up
# to its stop, the two-tone run's small-signal segment and tone_step's own figure. The worst of the
# three, by magnitude with its sign, is gain_vs_ac_db.
proc model::gains_vs_ac {level stop pair tone_gain} {
    variable small_signal_stop
    set figures [dict create \
        level_gain_vs_ac_db [post::gain_vs_ac_db $level model_level.ac.dat [table $level model_level.tran.dat] $stop] \
        two_tone_gain_vs_ac_db [post::gain_vs_ac_db $pair two_tone.ac.dat [table $pair two_tone.tran.dat] $small_signal_stop] \
        tone_gain_vs_ac_db $tone_gain]
    dict set figures gain_vs_ac_db [worst_signed [dict values $figures]]
    return $figures
}

# MAIN

proc model::main {} {
    variable root
    variable levels
    variable tone
    variable tone_peak
    variable two_tone_dbm
    variable samples
    variable order
    variable step_figures
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {![info exists crossings::vswr_worst_phase]} {
        error "bist/crossings.tcl gives no vswr_worst_phase"
    }
    set folder $::env(SIGNOFF_DIR)
    set given [dict create SIGNOFF_HEADER $::env(SIGNOFF_HEADER) SIGNOFF_NETLIST $::env(SIGNOFF_NETLIST) ROOT $root]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        runs::read_file [dict get $given $name]
    }
    # The leaves must come from the netlist alone, and the top may bring in nothing but its coils.
    foreach {- path} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)} [runs::read_file $root/spice/crestsense.sp]] {
        if {$path ne "coil.sp"} {
            error "spice/crestsense.sp includes $path, which may hold leaves"
        }
    }

    # bias, sensor and tone
    # The detectors' run drives REFIN as the tone run finds it against RFOUT, so the tone goes first.
    set dc [prepare $folder/dc model_dc.sp $given]
    set isense [prepare $folder/isense model_isense.sp $given]
    set toned [prepare $folder/tone model_level.sp [dict merge $given [dict create SOURCE_EMF 0 TONE_EMF $tone_peak]]]
    run_decks [list $toned $dc $isense]
    set parameters [dc_fit $dc]
    dict set parameters TAU_CS_NS [isense_tau_ns $isense]
    set stop [expr {40.0 / $tone}]
    lassign [reference_drive [table $toned model_level.tran.dat] $stop] ref_ratio ref_phase

    # two tones, power sweep and detectors
    # The two-tone is the longest run, so it goes first.
    set pair [prepare $folder/two_tone two_tone.sp [dict merge $given [dict create EACH_EMF [source_emf $two_tone_dbm]]]]
    set envdet [prepare $folder/envdet model_envdet.sp [dict merge $given [dict create \
        RFOUT_DC [dict get $parameters rfout_dc] REFIN_DC [dict get $parameters refin_dc] \
        REF_RATIO [format %.6f $ref_ratio] REF_PHASE [format %.3f $ref_phase]]]]
    set runs [list $pair $envdet]
    foreach power $levels {
        set emf [source_emf $power]
        lappend runs [prepare $folder/level[string map {- m} $power] model_level.sp \
            [dict merge $given [dict create SOURCE_EMF $emf TONE_EMF 0]]]
    }

    # self-test tone, nominal and worst case
    set template [runs::read_file [file join $root bench tone_step.sp]]
    set nominal $folder/tone_step
    file mkdir $nominal
    runs::write_file $nominal/run.sp [fill [tone_deck $template $tone_peak 1 0] $given]
    lappend runs $nominal
    set worst $folder/tone_step_worst
    file mkdir $worst
    runs::write_file $worst/run.sp \
        [fill [tone_deck $template $crossings::tone_worst_peak $crossings::vswr $crossings::vswr_worst_phase] $given]
    lappend runs $worst
    run_decks $runs
    set tone_nominal [tone_post $nominal]
    set tone_worst_figures [tone_post $worst]
    set tone_worst [least_margins [list $tone_worst_figures]]
    set amp_top_worst [amp_top [list $tone_worst_figures]]

    set rfins {}
    set gains {}
    set currents {}
    foreach power $levels {
        lassign [level_figures [table $folder/level[string map {- m} $power] model_level.tran.dat] $stop] rfin rfout current
        lappend rfins $rfin
        lappend gains [measure::db20 [expr {$rfout / $rfin}]]
        lappend currents $current
    }
    dict set parameters H_SOURCE [expr {[lindex $rfins 0] / [source_emf [lindex $levels 0]]}]
    dict set parameters H_TONE [expr {[lindex [level_figures [table $toned model_level.tran.dat] $stop] 0] / $tone_peak}]
    set p1db [input_p1db $levels $gains]

    # The laws are fitted against the model's own RFIN, H_SOURCE times the EMF, not the measured one.
    # The input network compresses too (RFIN per EMF falls about 1.3 dB by -15 dBm at tt), which the
    # model's fixed H_SOURCE cannot follow, so the compression law takes up both. The model's gain
    # then follows the transistors' gain at equal source power, and above -21 dBm its RFOUT reads
    # high by about as much as the input network compresses.
    set drives [lmap power $levels {expr {[dict get $parameters H_SOURCE] * [source_emf $power]}}]

    # The amplitude law is fitted on alternate levels from the first up to P1dB, and gain_err_db is
    # judged on the levels between, with the law's limit held below RFOUT's DC level. The levels above
    # P1dB would pull the limit over the supply, because the model's RFIN does not compress as the
    # input network does.
    set parts [level_parts $levels $p1db]
    lassign [fit_rapp [pick $parts fit $drives] [pick $parts fit $gains] [dict get $parameters rfout_dc]] \
        gain_db out_sat sharpness
    dict set parameters GAIN_DB $gain_db
    dict set parameters OUT_SAT $out_sat
    dict set parameters SHARPNESS $sharpness

    # The amplitude law alone gives far less IM3 than the transistors, and the levels are too far
    # apart to pin its curvature where the two-tone's envelope peaks. AM_PM, a lag that grows with
    # the square of RFIN, is fitted so that the law's own two-tone gives the transistors' intercept.
    set iip3_transistor [transistor_iip3 $pair]
    set amplitude [expr {[dict get $parameters H_SOURCE] * [source_emf $two_tone_dbm]}]
    dict set parameters AM_PM [fit_am_pm $amplitude $samples $gain_db $out_sat $sharpness \
        [expr {2.0 * ($iip3_transistor - $two_tone_dbm)}]]

    lassign [select $levels [lmap drive $drives {expr {$drive * $drive}}] $currents -1e9 $p1db] squares below
    dict set parameters I_RF [lindex [fit_line $squares $below] 0]
    dict set parameters H_REF [expr {[refin_amplitude [table $toned model_level.tran.dat] $stop] / $tone_peak}]
    set parameters [dict merge $parameters [envdet_fit $envdet]]
    write_parameters $folder $parameters

    # model against transistors
    lassign [run_model $folder $levels $amplitude $tone_peak] model_gains envelope model_step
    set gain_err [worst_error [pick $parts judged $levels] [pick $parts judged $gains] [pick $parts judged $model_gains] $p1db]
    lassign [two_tone {*}$envelope] fundamental product
    set iip3 [intercept_dbm $two_tone_dbm $fundamental $product]
    set rise_err [worst_pct $model_step $tone_nominal $step_figures]
    set against_ac [gains_vs_ac $folder/level[string map {- m} [lindex $levels 0]] $stop $pair \
        [dict get $tone_nominal gain_vs_ac_db]]

    set report "dbm rfin_v model_rfin_v gain_db model_gain_db lna_current_a part\n"
    foreach power $levels rfin $rfins drive $drives gain $gains model_gain $model_gains current $currents part $parts {
        append report [format "%g %.6g %.6g %.4f %.4f %.6g %s\n" $power $rfin $drive $gain $model_gain $current $part]
    }
    runs::write_file [file join $folder model_gain.txt] $report

    puts [format "gain_err_db = %.4f" $gain_err]
    puts [format "iip3_dbm = %.3f" $iip3]
    puts [format "iip3_transistor_dbm = %.3f" $iip3_transistor]
    puts [format "p1db_dbm = %.3f" $p1db]
    puts [format "iref_pin_ua = %.3f" [expr {1e6 * [dict get $parameters iref_pin]}]]
    foreach name [concat $step_figures m2_margin_v follower_margin_pct ref_follower_margin_pct] {
        puts "$name = [dict get $tone_nominal $name]"
    }
    puts [format "model_rise_err_pct = %.3f" $rise_err]
    foreach name $step_figures {
        puts [format "model_%s = %.5g" $name [dict get $model_step $name]]
    }
    foreach name {gain_vs_ac_db level_gain_vs_ac_db two_tone_gain_vs_ac_db tone_gain_vs_ac_db} {
        puts [format "%s = %.3f" $name [dict get $against_ac $name]]
    }
    puts "m2_margin_worst_v = [dict get $tone_worst m2_margin_v]"
    puts "follower_margin_worst_pct = [dict get $tone_worst follower_margin_pct]"
    puts "ref_follower_margin_worst_pct = [dict get $tone_worst ref_follower_margin_pct]"
    puts "amp_top_worst_v = $amp_top_worst"
    puts "tone_worst_gain_vs_ac_db = [dict get $tone_worst_figures gain_vs_ac_db]"
    puts [format "ref_drive_ratio = %.4f" $ref_ratio]
    puts [format "ref_drive_phase_deg = %.2f" $ref_phase]
    foreach name $order {
        puts [format "%s = %.6g" [string tolower $name] [dict get $parameters $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-jobs" && [string is integer -strict [lindex $argv 1]]} {
        set model::jobs [lindex $argv 1]
    } elseif {[llength $argv] > 0} {
        puts stderr "usage: tclsh model/model.tcl \[-jobs N\] (in the signoff environment)"
        exit 2
    }
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
