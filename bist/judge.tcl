# The controller's verdict on one tone_step run, read by an ideal ADC, for the fault sets.

namespace eval judge {
    # ratio code of a rise equal to the reference rise, as in bist_ctrl
    variable ratio_one 256
    variable names {VCS_LO_RESET VCS_HI_RESET VED_QUIET_MAX AGREE_CODES GUARD_CODES REF_RISE_MIN_RESET
        RATIO_LO_RESET RATIO_HI_RESET FIELD_LO_RESET FIELD_HI_RESET NOREF_LO_RESET NOREF_HI_RESET}
}

# The reset codes of the generated header, as a dict; a missing one fails.
proc judge::read_windows {text} {
    variable names
    set codes [dict create]
    foreach {-> name value} [regexp -all -inline {localparam logic \[9:0\] (\w+) = 10'd(\d+);} $text] {
        dict set codes $name $value
    }
    foreach name $names {
        if {![dict exists $codes $name]} {
            error "the windows have no $name"
        }
    }
    return $codes
}

proc judge::code {volts} {
    expr {max(0, min(1023, round($volts * 1024)))}
}

# The rise ratio as the controller's code, held at the top code.
proc judge::ratio_code {rise reference} {
    variable ratio_one
    if {$reference <= 0.0} {
        return 0
    }
    expr {max(0, min(1023, round($ratio_one * double($rise) / $reference)))}
}

# The codes the controller reads from one run's figures.
proc judge::reading {figures} {
    foreach name {vcs_off_v ved_off_v amp_rise_codes ref_amp_rise_codes} {
        if {![dict exists $figures $name]} {
            error "the run has no $name"
        }
    }
    set rise [dict get $figures amp_rise_codes]
    set reference [dict get $figures ref_amp_rise_codes]
    dict create vcs [code [dict get $figures vcs_off_v]] raw [code [dict get $figures ved_off_v]] \
        rise $rise reference $reference ratio [ratio_code $rise $reference]
}

# The ratio bounds of a mode, as {low high} in ratio codes scaled by ratio_one. Field mode takes the
# stored reading; without a valid one (none, 0 or 1023) it is no_reference.
proc judge::bounds {codes mode own} {
    variable ratio_one
    switch -- $mode {
        production {
            list [expr {$ratio_one * [dict get $codes RATIO_LO_RESET]}] [expr {$ratio_one * [dict get $codes RATIO_HI_RESET]}]
        }
        field {
            if {$own eq "" || $own <= 0 || $own >= 1023} {
                return [bounds $codes no_reference ""]
            }
            list [expr {$own * [dict get $codes FIELD_LO_RESET]}] [expr {$own * [dict get $codes FIELD_HI_RESET]}]
        }
        no_reference {
            list [expr {$ratio_one * [dict get $codes NOREF_LO_RESET]}] [expr {$ratio_one * [dict get $codes NOREF_HI_RESET]}]
        }
        default {
            error "no mode '$mode'"
        }
    }
}

# The flags that the controller raises, empty for a pass.
proc judge::verdict {reading codes mode {own ""}} {
    variable ratio_one
    set flags {}
    set vcs [dict get $reading vcs]
    set dead [expr {$vcs < [dict get $codes VCS_LO_RESET]}]
    if {$dead} {
        lappend flags dead
    }
    if {$vcs > [dict get $codes VCS_HI_RESET]} {
        lappend flags overcurrent
    }
    if {[dict get $reading raw] > [dict get $codes VED_QUIET_MAX]} {
        lappend flags inconclusive
        return $flags
    }
    if {[dict get $reading reference] < [dict get $codes REF_RISE_MIN_RESET]} {
        lappend flags no_tone
        return $flags
    }
    lassign [bounds $codes $mode $own] low high
    set scaled [expr {$ratio_one * [dict get $reading ratio]}]
    if {!$dead && ($scaled < $low || $scaled > $high)} {
        lappend flags detuned
    }
    return $flags
}
