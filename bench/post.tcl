source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] runs.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bist judge.tcl]

namespace eval post {
    variable tone 2.44e9
    variable full_scale 1.0      ;# V, the housekeeping ADC's bandgap full scale
    variable codes 1024
    variable difference_lsb 1.5  ;# LSB, error of a difference of two codes under 100 codes apart
    variable periods 20
    variable noise_band {1e3 1e9}  ;# Hz
    variable slow_band 300e3       ;# Hz, the beat of readings 1.9 us apart
    variable held_limit 1.0        ;# mV
    variable hold_span {0.2e-6 20.2e-6}  ;# s, 20 us of hold from 100 ns after ED_SAMPLE falls
    variable windows [file join [file dirname [file dirname [file normalize [info script]]]] rtl bist_windows.svh]
    variable failed 0
}

# One figure: printed as "name = value", or on failure nothing on stdout and the reason on stderr.
proc post::figure {name format script} {
    variable failed
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "$name: not measured: $value"
        set failed 1
        return
    }
    puts [format "%s = $format" $name $value]
}

proc post::table {folder name} {
    measure::read_table [file join $folder $name]
}

# The last whole tone periods before a time.
proc post::tail_window {stop} {
    variable tone
    variable periods
    list [expr {$stop - $periods / $tone}] $stop
}

# Gain from the pad to RFOUT at the tone, from an AC table.
proc post::pad_gain_db {ac} {
    variable tone
    measure::gain_db [measure::column $ac frequency] [measure::complex_column $ac v(rfout)] \
        [measure::complex_column $ac v(rfin)] $tone
}

# Transient gain from the pad to RFOUT at the tone, over the periods before stop.
proc post::transient_gain_db {run stop} {
    variable tone
    set times [measure::column $run time]
    set span [tail_window $stop]
    measure::db20 [expr {[measure::fourier_amplitude $times [measure::column $run v(rfout)] $tone {*}$span] /
                         [measure::fourier_amplitude $times [measure::column $run v(rfin)] $tone {*}$span]}]
}

# The transient gain less the same deck's AC gain.
proc post::gain_vs_ac_db {folder ac_name run stop} {
    expr {[transient_gain_db $run $stop] - [pad_gain_db [table $folder $ac_name]]}
}

# Rise in mV of a settled level between the ends of two segments.
proc post::rise_mv {times values low_end high_end} {
    expr {1e3 * ([measure::mean $times $values {*}[tail_window $high_end]] -
                 [measure::mean $times $values {*}[tail_window $low_end]])}
}

# Vcs line error over 50 to 150 % of 6 mA, against the current in the named column.
proc post::linearity {folder name current} {
    set sweep [table $folder $name]
    figure lin_err_pct %.4f {
        set currents [lmap i [measure::column $sweep $current] {expr {abs($i)}}]
        measure::line_error_pct $currents [measure::column $sweep v(vcs)] 3e-3 9e-3
    }
}

# Worse error in mV at the ends of the ADC's track phases, against the run's first point. The run starts
# at its operating point, where the held sampling capacitors do not load the output.
proc post::settle_mv {times values ends} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "the run is empty or ragged"
    }
    if {[lindex $times 0] != 0.0} {
        error "the run starts at [lindex $times 0] s, not at its operating point"
    }
    set final [lindex $values 0]
    set worst 0.0
    foreach end $ends {
        set worst [expr {max($worst, abs([value_at $times $values $end] - $final))}]
    }
    expr {1e3 * $worst}
}

# Worse error in mV at the ends of the ADC's track phases, against the same output in a run whose
# sampling capacitors stay on from the operating point.
proc post::settle_against_mv {times values held_times held_values ends} {
    foreach {t v} [list $times $values $held_times $held_values] {
        if {[llength $t] < 2 || [llength $t] != [llength $v]} {
            error "a run is empty or ragged"
        }
    }
    set worst 0.0
    foreach end $ends {
        set error [expr {[value_at $times $values $end] - [value_at $held_times $held_values $end]}]
        set worst [expr {max($worst, abs($error))}]
    }
    expr {1e3 * $worst}
}

# A rise in ADC codes, unrounded.
proc post::rise_codes {times values low_end high_end} {
    variable full_scale
    variable codes
    expr {[rise_mv $times $values $low_end $high_end] * 1e-3 / $full_scale * $codes}
}

proc post::ratio {rise reference} {
    if {$reference <= 0.0} {
        error "the reference rise is [format %.3g $reference] codes"
    }
    expr {$rise / $reference}
}

# Gain in dB that a difference error of lsb on each rise can move their ratio by, the worse sign.
proc post::adc_share_db {rise reference lsb} {
    if {$rise <= $lsb || $reference <= $lsb} {
        error "a rise of [format %.3g $rise] or [format %.3g $reference] codes is within the ADC's difference error"
    }
    set up [expr {($rise + $lsb) / $rise * $reference / ($reference - $lsb)}]
    set down [expr {$rise / ($rise - $lsb) * ($reference + $lsb) / $reference}]
    measure::db20 [expr {max($up, $down)}]
}

# The controller's reset codes.
proc post::window_codes {path} {
    judge::read_windows [runs::read_file $path]
}

# The headroom of a ratio to the production window in ratio codes, as {low high}: its distance to the
# ratio at which the ADC's worst reading (a difference error of lsb on each rise) first leaves it.
proc post::window_headroom {rise reference codes lsb} {
    if {$rise <= $lsb || $reference <= $lsb} {
        error "a rise of [format %.3g $rise] or [format %.3g $reference] codes is within the ADC's difference error"
    }
    set up [expr {(1 + $lsb / $rise) / (1 - $lsb / $reference)}]
    set down [expr {(1 - $lsb / $rise) / (1 + $lsb / $reference)}]
    set ratio [expr {$judge::ratio_one * $rise / $reference}]
    list [expr {$ratio - ([dict get $codes RATIO_LO_RESET] - 0.5) / $down}] \
        [expr {([dict get $codes RATIO_HI_RESET] + 0.5) / $up - $ratio}]
}

# The ADC's track phases run unless the corner or the row sets adc_settling to 0.
proc post::settling_runs {} {
    if {![info exists ::env(SIGNOFF_ADC_SETTLING)]} {
        return 1
    }
    set value $::env(SIGNOFF_ADC_SETTLING)
    if {![string is double -strict $value]} {
        error "adc_settling is '$value'"
    }
    expr {$value != 0}
}

# A value at one time, interpolated between the samples either side.
proc post::value_at {times values time} {
    set t0 [lindex $times 0]
    set x0 [lindex $values 0]
    if {$time == $t0} {
        return $x0
    }
    foreach t1 [lrange $times 1 end] x1 [lrange $values 1 end] {
        if {$t1 <= $t0} {
            error "the run's time does not rise at $t1 s"
        }
        if {$time > $t0 && $time <= $t1} {
            return [expr {$x0 + ($x1 - $x0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set x0 $x1
    }
    error "the run does not reach $time s"
}

# Mean of the product of two columns over a window, such as the power of a voltage and a current.
proc post::mean_product {times first second start stop} {
    if {[llength $first] != [llength $second]} {
        error "the two columns differ in length"
    }
    measure::mean $times [lmap a $first b $second {expr {$a * $b}}] $start $stop
}

# BENCHES

proc post::lna_ac {folder} {
    variable tone
    set ac [table $folder lna_ac.ac.dat]
    figure gain_db %.3f {pad_gain_db $ac}
    figure s11_db %.3f {
        measure::s11_worst_db [measure::column $ac frequency] [measure::complex_column $ac v(board)] 2.40e9 2.48e9
    }
    set noise [table $folder lna_ac.noise.dat]
    figure nf_db %.3f {
        set index [measure::point_at [measure::column $noise frequency] $tone]
        measure::noise_figure_db [lindex [measure::column $noise onoise_spectrum] $index] \
            [lindex [measure::column $noise onoise_rsrc] $index]
    }
}

proc post::lna_cell {folder} {
    set ac [table $folder lna_cell.ac.dat]
    figure gain_db %.3f {pad_gain_db $ac}
}

proc post::isense_dc {folder} {
    linearity $folder isense_dc.dc.dat irs
}

proc post::isense_cell {folder} {
    linearity $folder isense_cell.dc.dat isupply
}

proc post::isense_loop {folder} {
    figure pm_deg %.2f {
        set margins {}
        foreach share {50 100 150} {
            set voltage [table $folder isense_loop.v$share.dat]
            set current [table $folder isense_loop.i$share.dat]
            set frequencies [measure::column $voltage frequency]
            if {$frequencies ne [measure::column $current frequency]} {
                error "the two runs at $share % have different sweeps"
            }
            set ratios {}
            foreach va [measure::complex_column $voltage v(aout)] vb [measure::complex_column $voltage v(pg)] \
                    probe [measure::complex_column $current i(vprobe)] {
                # the probe's current flows from PG to AOUT inside it; the injected 1 A enters PG
                set io [measure::cmul {-1.0 0.0} $probe]
                set iin [measure::cadd $io {1.0 0.0}]
                lappend ratios [measure::return_ratio $va $vb $io $iin]
            }
            lappend margins [measure::phase_margin_deg $frequencies $ratios]
        }
        tcl::mathfunc::min {*}$margins
    }
}

proc post::ved_step {folder} {
    set run [table $folder ved_step.tran.dat]
    set times [measure::column $run time]
    # the specification's Ved is the detector's raw output, VEDRAW, with ED_SAMPLE high
    set ved [measure::column $run v(vedraw)]
    set rfout [measure::column $run v(rfout)]
    # segment ends: tone off, -35, -30 and -25 dBm
    lassign {20e-9 140e-9 260e-9 380e-9} off m35 m30 m25
    figure gain_vs_ac_db %.3f {gain_vs_ac_db $folder ved_step.ac.dat $run $m35}
    figure compression_m25_db %.3f {expr {[transient_gain_db $run $m35] - [transient_gain_db $run $m25]}}
    figure rise_mv %.3f {rise_mv $times $ved $m35 $m25}
    foreach {name stop} [list m30 $m30 m25 $m25] {
        figure rfout_peak_${name}_v %.4f {
            expr {([measure::maximum $times $rfout {*}[tail_window $stop]] - [measure::minimum $times $rfout {*}[tail_window $stop]]) / 2.0}
        }
        # M2 saturates while RFOUT stays above its gate less its threshold, taken with the tone off
        figure downswing_${name}_v %.4f {
            set edge [measure::mean $times [measure::column $run gate_less_vth] {*}[tail_window $off]]
            expr {[measure::minimum $times $rfout {*}[tail_window $stop]] - $edge}
        }
    }
}

proc post::envdet_cell {folder} {
    set run [table $folder envdet_cell.tran.dat]
    set times [measure::column $run time]
    set raw [measure::column $run v(vedraw)]
    # segment ends: -35 and -25 dBm, then 1 dB more with the difference stage holding
    lassign {150e-9 300e-9 450e-9} m35 m25 step
    figure rise_mv %.3f {rise_mv $times $raw $m35 $m25}
    figure ds_gain %.3f {
        set raw_step [rise_mv $times $raw $m25 $step]
        if {$raw_step <= 0.0} {
            error "VEDRAW does not rise on the last step ($raw_step mV)"
        }
        expr {[rise_mv $times [measure::column $run v(ved)] $m25 $step] / $raw_step}
    }
    figure ds_power_mw %.4f {
        expr {1e3 * [mean_product $times [measure::column $run v(vddamp)] [lmap i [measure::column $run i(vamp)] {expr {-$i}}] {*}[tail_window $step]]}
    }
}

proc post::tone_step {folder} {
    variable full_scale
    variable codes
    variable difference_lsb
    variable windows

    # ADC track phases: VCS and VEDRAW with the tone off, VED and VEDREF with it on
    if {[settling_runs]} {
        foreach name {vcs vedraw} {
            figure settle_${name}_mv %.3f {
                set settling [table $folder tone_step.adc.dat]
                settle_mv [measure::column $settling time] [measure::column $settling v($name)] {200e-9 400e-9}
            }
        }
        foreach name {ved vedref} {
            figure settle_${name}_mv %.3f {
                set switched [table $folder tone_step.adc_on.dat]
                set held [table $folder tone_step.adc_held.dat]
                settle_against_mv [measure::column $switched time] [measure::column $switched v($name)] \
                    [measure::column $held time] [measure::column $held v($name)] {310e-9 510e-9}
            }
        }
    }

    set run [table $folder tone_step.tran.dat]
    set times [measure::column $run time]
    set raw [measure::column $run v(vedraw)]
    set vcs [measure::column $run v(vcs)]
    # segment ends: tone off (ED_SAMPLE low from 2 ns), a tenth of the tone, the tone
    lassign {40e-9 55e-9 205e-9} off small on
    set tone_on [list $off $on]

    figure gain_vs_ac_db %.3f {gain_vs_ac_db $folder tone_step.ac.dat $run $small}
    figure tone_rise_mv %.3f {rise_mv $times $raw $off $on}
    figure ref_rise_mv %.3f {rise_mv $times [measure::column $run refraw] $off $on}
    figure ved_off_v %.5f {measure::mean $times $raw {*}[tail_window $off]}
    figure vcs_off_v %.5f {measure::mean $times $vcs {*}[tail_window $off]}
    figure vcs_on_v %.5f {measure::mean $times $vcs {*}[tail_window $on]}

    # difference stages: the pedestal and the amplified rise, each against the sample at the
    # operating point
    foreach {prefix output raw_column reference} {"" v(ved) v(vedraw) ref ref_ v(vedref) refraw ref_ref} {
        set amplified [measure::column $run $output]
        figure ${prefix}pedestal_v %.5f {measure::mean $times $amplified {*}[tail_window $off]}
        figure ${prefix}ds_offset_mv %.3f {expr {1e3 * ([lindex $amplified 0] - [lindex [measure::column $run $reference] 0])}}
        figure ${prefix}ds_injection_mv %.3f {
            expr {1e3 * [measure::mean $times $amplified {*}[tail_window $off]] - 1e3 * [lindex $amplified 0]}
        }
        figure ${prefix}ds_gain %.3f {
            expr {[rise_mv $times $amplified $off $on] / [rise_mv $times [measure::column $run $raw_column] $off $on]}
        }
        figure ${prefix}amp_top_v %.5f {measure::mean $times $amplified {*}[tail_window $on]}
    }
    figure amp_rise_codes %.2f {rise_codes $times [measure::column $run v(ved)] $off $on}
    figure ref_amp_rise_codes %.2f {rise_codes $times [measure::column $run v(vedref)] $off $on}
    figure rise_ratio %.4f {
        ratio [rise_codes $times [measure::column $run v(ved)] $off $on] \
            [rise_codes $times [measure::column $run v(vedref)] $off $on]
    }
    figure adc_share_db %.3f {
        adc_share_db [rise_codes $times [measure::column $run v(ved)] $off $on] \
            [rise_codes $times [measure::column $run v(vedref)] $off $on] $difference_lsb
    }
    foreach end {low high} index {0 1} {
        figure ratio_headroom_${end}_codes %.2f {
            lindex [window_headroom [rise_codes $times [measure::column $run v(ved)] $off $on] \
                [rise_codes $times [measure::column $run v(vedref)] $off $on] [window_codes $windows] $difference_lsb] $index
        }
    }

    # tone power into the board's real part
    figure emission_dbm %.2f {
        set power [mean_product $times [measure::column $run v(board)] [measure::column $run i(vsource)] {*}[tail_window $on]]
        if {$power <= 0.0} {
            error "no tone power leaves through the board ($power W)"
        }
        expr {10 * log10($power / 1e-3)}
    }

    # M2 saturates while RFOUT stays above its gate less its threshold, taken with the tone off
    figure m2_margin_v %.4f {
        set edges [lmap gate [measure::column $run m2_gate] threshold [measure::column $run m2_vth] {
            expr {$gate - $threshold}
        }]
        expr {[measure::minimum $times [measure::column $run v(rfout)] {*}$tone_on] -
              [measure::mean $times $edges {*}[tail_window $off]]}
    }
    foreach {name column} {follower_margin_pct follower_ids ref_follower_margin_pct ref_follower_ids} {
        figure $name %.2f {
            set current [measure::column $run $column]
            set idle [measure::mean $times $current {*}[tail_window $off]]
            if {$idle <= 0.0} {
                error "the follower carries [format %.3g $idle] A with the tone off"
            }
            expr {100.0 * [measure::minimum $times $current {*}$tone_on] / $idle}
        }
    }
}

# Each reading's noise in mV from the .noise density at the output with the stage amplifying, over
# the band of the specification's estimate and above the band that stays put between two readings.
# The figures stand only where the operating point held X at REF in both detectors.
proc post::reading_noise {folder} {
    variable noise_band
    variable slow_band
    variable held_limit
    figure held_offset_mv %.3f {held_offset_mv [table $folder reading_noise.op.dat]}
    set held [expr {![catch {held_offset_mv [table $folder reading_noise.op.dat]} offset] && $offset < $held_limit}]
    foreach name {ved vedref} {
        foreach {figure low} [list ${name}_noise_mv [lindex $noise_band 0] ${name}_fast_noise_mv $slow_band] {
            figure $figure %.3f {
                if {!$held} {
                    error "the operating point does not hold X at REF"
                }
                set spectrum [table $folder reading_noise.$name.dat]
                expr {1e3 * [measure::noise_rms [measure::column $spectrum frequency] \
                    [measure::column $spectrum onoise_spectrum] $low [lindex $noise_band 1]]}
            }
        }
        figure ${name}_droop_mv %.3f {
            set hold [table $folder reading_noise.hold.dat]
            droop_mv [measure::column $hold time] [measure::column $hold v($name)] {*}$post::hold_span
        }
    }
}

# The worse offset in mV of X from REF over the two detectors, from the operating point's table.
proc post::held_offset_mv {op} {
    set worst ""
    foreach detector {xenvdet xrefdet} {
        set x [measure::column $op v(xdut.xcore.$detector.x)]
        set ref [measure::column $op v(xdut.xcore.$detector.ref)]
        if {[llength $x] != 1 || [llength $ref] != 1} {
            error "the operating point's table holds more than one point"
        }
        set offset [expr {1e3 * abs([lindex $x 0] - [lindex $ref 0])}]
        set worst [expr {$worst eq "" ? $offset : max($worst, $offset)}]
    }
    return $worst
}

# A held output's change in mV from one time to another.
proc post::droop_mv {times values start stop} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "the run is empty or ragged"
    }
    if {[lindex $times end] < $stop} {
        error "the run ends at [lindex $times end] s, before $stop s"
    }
    expr {1e3 * ([value_at $times $values $stop] - [value_at $times $values $start])}
}

proc post::top_tran {folder} {
    variable tone
    set run [table $folder top_tran.tran.dat]
    set times [measure::column $run time]
    set span [tail_window [lindex $times end]]
    figure gain_db %.3f {
        measure::db20 [expr {[measure::fourier_amplitude $times [measure::column $run v(rfout)] $tone {*}$span] /
                             [measure::fourier_amplitude $times [measure::column $run v(rfin)] $tone {*}$span]}]
    }
    figure gain_vs_ac_db %.3f {gain_vs_ac_db $folder top_tran.ac.dat $run [lindex $times end]}
    figure power_mw %.4f {
        set drawn {}
        foreach i [measure::column $run i(vsupply)] {
            lappend drawn [expr {-$i}]
        }
        expr {1e3 * [measure::supply_power $times [measure::column $run v(vdd)] $drawn {*}$span]}
    }
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench folder
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "usage: tclsh bench/post.tcl BENCH \[FOLDER\] (or set SIGNOFF_DIR)"
            exit 2
        }
        set folder $env(SIGNOFF_DIR)
    }
    if {$bench ni {lna_ac isense_dc isense_loop ved_step tone_step top_tran reading_noise isense_cell envdet_cell lna_cell}} {
        puts stderr "no bench '$bench'"
        exit 2
    }
    if {[catch {post::$bench $folder} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
    exit $post::failed
}
