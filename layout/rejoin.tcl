namespace eval rejoin {}

# PARSING

# Element lines of one subcircuit, continuations joined and comments dropped, each as a list of words.
# Returns a dict with the header words and the element lines in order.
proc rejoin::read_subckt {text cell} {
    regsub -all {\n\+} $text { } text
    set header {}
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        regsub {[;$].*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set header $words
        } elseif {$inside && $first eq ".ends"} {
            return [dict create header $header lines $lines]
        } elseif {$inside} {
            lappend lines $words
        }
    }
    error "no subcircuit $cell, or it is not closed"
}

# A SPICE number with its scale suffix, as a double.
proc rejoin::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is no number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# One MOS instance line as a dict: name, nets d g s b, model and parameters (lower-case keys).
# Any other element returns an empty dict.
proc rejoin::mos {words} {
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    if {[string tolower [string index [lindex $words 0] 0]] ne "x" || [llength $nodes] != 5 ||
            ![regexp -nocase {^sg13_(lv|hv)_[np]mos$} [lindex $nodes 4]]} {
        return {}
    }
    lassign $nodes d g s b model
    dict create name [lindex $words 0] d $d g $g s $s b $b model $model params $params
}

proc rejoin::is_rf {device} {
    set params [dict get $device params]
    expr {[dict exists $params rfmode] && [dict get $params rfmode] eq "1"}
}

# Devices that can share fingers: both RF or both not, the same model, gate, bulk, channel-terminal
# pair, length and finger width. Net names are compared without case, as ngspice does.
proc rejoin::group_key {device finger_width} {
    set ends [lsort [list [string tolower [dict get $device d]] [string tolower [dict get $device s]]]]
    format "%s %s %s %s %s %s l=%.4g wf=%.4g" [expr {[is_rf $device] ? "rf" : "dc"}] \
        [string tolower [dict get $device model]] [string tolower [dict get $device g]] \
        [string tolower [dict get $device b]] {*}$ends [number [dict get $device params l]] $finger_width
}

# REJOINING

# The extracted subcircuit with every finger joined back into the schematic device that owns it,
# under the schematic's name and orientation (joined_line). An RF finger or an RF device left
# unmatched is an error. Other fingers are joined where their nets, length and width match a
# schematic device's and their count is its ng, which only saves simulation time, and are left as
# extracted otherwise. Wiring capacitors and every other element stay as extracted.
proc rejoin::rejoin {schematic_text extracted_text cell} {
    set groups [dict create]
    foreach words [dict get [read_subckt $schematic_text $cell] lines] {
        set device [mos $words]
        if {$device eq {}} {
            continue
        }
        set params [dict get $device params]
        set fingers [expr {[dict exists $params ng] ? int([number [dict get $params ng]]) : 1}]
        set width [expr {[number [dict get $params w]] / $fingers}]
        dict lappend groups [group_key $device $width] [list $device $fingers]
    }
    if {[dict size $groups] == 0} {
        error "$cell: the schematic has no MOS device"
    }

    set extracted [read_subckt $extracted_text $cell]
    set kept {}
    set found [dict create]
    foreach words [dict get $extracted lines] {
        set device [mos $words]
        if {$device eq {}} {
            lappend kept [join $words]
            continue
        }
        set params [dict get $device params]
        set one [expr {![dict exists $params ng] || [number [dict get $params ng]] == 1}]
        if {[is_rf $device] && !$one} {
            error "$cell: extracted RF device [dict get $device name] has more than one finger"
        }
        set key [group_key $device [number [dict get $params w]]]
        if {!$one || ![dict exists $groups $key]} {
            if {[is_rf $device]} {
                error "$cell: extracted RF finger [dict get $device name] matches no schematic device ($key)"
            }
            lappend kept [join $words]
            continue
        }
        dict lappend found $key [list $device $words]
    }

    set joined {}
    dict for {key owners} $groups {
        set fingers [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
        set wanted 0
        foreach owner $owners {
            incr wanted [lindex $owner 1]
        }
        if {[llength $fingers] != $wanted} {
            if {[string match rf* $key]} {
                error "$cell: [llength $fingers] extracted fingers for $wanted schematic fingers ($key)"
            }
            foreach finger $fingers {
                lappend kept [join [lindex $finger 1]]
            }
            continue
        }
        foreach owner $owners {
            lassign $owner device count
            set share [lmap finger [lrange $fingers 0 [expr {$count - 1}]] {lindex $finger 0}]
            set fingers [lrange $fingers $count end]
            lappend joined [joined_line $device $share $count]
        }
    }
    set lines [list [join [dict get $extracted header]] {*}$joined {*}$kept ".ends $cell"]
    return "* $cell, extracted by Magic with each device's fingers joined into its schematic device by layout/rejoin.tcl\n[join $lines \n]\n"
}

# One schematic device over its fingers: areas and perimeters summed on the net each belongs to.
# An RF device takes the schematic's w and ng. Plain fingers become one finger repeated by m with the
# fingers' mean areas and perimeters, so ngspice sums exactly what the separate fingers give, which ng
# would not: the model takes ng as one device with shared diffusion and reads about 30 % less drain
# capacitance. The kit scales the threshold mismatch by the area times m, so the joined device keeps
# the fingers' spread.
proc rejoin::joined_line {device fingers count} {
    set drain [string tolower [dict get $device d]]
    set source [string tolower [dict get $device s]]
    set sums [dict create ad 0.0 pd 0.0 as 0.0 ps 0.0]
    # nets as the extraction spells them
    set spelled [dict create]
    foreach finger $fingers {
        set params [dict get $finger params]
        foreach end {d s} area {ad as} perimeter {pd ps} {
            set net [dict get $finger $end]
            dict set spelled [string tolower $net] $net
            set side [expr {[string tolower $net] eq $drain ? "d" : "s"}]
            dict set sums a$side [expr {[dict get $sums a$side] + [number [dict get $params $area]]}]
            dict set sums p$side [expr {[dict get $sums p$side] + [number [dict get $params $perimeter]]}]
        }
        dict set spelled [string tolower [dict get $finger g]] [dict get $finger g]
        dict set spelled [string tolower [dict get $finger b]] [dict get $finger b]
    }
    set params [dict get $device params]
    set nets [lmap end {d g s b} {dict get $spelled [string tolower [dict get $device $end]]}]
    if {[is_rf $device]} {
        set share 1
        set size "w=[dict get $params w] l=[dict get $params l] ng=$count pre_layout=0 rfmode=1"
    } else {
        set share $count
        set size [format "w=%.6gu l=%s ng=1 m=%d pre_layout=0" \
            [expr {[number [dict get $params w]] / $count * 1e6}] [dict get $params l] $count]
    }
    format "%s %s %s ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu %s" \
        [dict get $device name] [join $nets] [dict get $device model] \
        [expr {[dict get $sums ad] / $share * 1e12}] [expr {[dict get $sums pd] / $share * 1e6}] \
        [expr {[dict get $sums as] / $share * 1e12}] [expr {[dict get $sums ps] / $share * 1e6}] $size
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh layout/rejoin.tcl CELL SCHEMATIC EXTRACTED OUTPUT"
        exit 2
    }
    lassign $argv cell schematic extracted output
    if {[catch {
        set texts {}
        foreach path [list $schematic $extracted] {
            set channel [open $path]
            lappend texts [read $channel]
            close $channel
        }
        set netlist [rejoin::rejoin {*}$texts $cell]
        file mkdir [file dirname $output]
        set channel [open $output w]
        puts -nonewline $channel $netlist
        close $channel
    } message]} {
        puts stderr "rejoin: $message"
        exit 1
    }
}
