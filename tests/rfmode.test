package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]

# RF NETS
# A transistor with a terminal on one of these nets carries the RF signal and must run the RF model.
set rf_nets {lna {rfout gate source cascode} envdet {rfout}}

proc read_text {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The subcircuits of a netlist as a dict of name to element lines, continuation lines joined.
proc subcircuits {text} {
    regsub -all {\n\+} $text { } text
    set found [dict create]
    set inside ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        switch -- [lindex $words 0] {
            .subckt {set inside [lindex $words 1]; dict set found $inside {}}
            .ends {set inside ""}
            default {if {$inside ne ""} {dict lappend found $inside $words}}
        }
    }
    return $found
}

# The MOS devices of the named cells that touch an RF net but lack rfmode=1, as "cell device" pairs.
# A cell that is absent, or holds no RF device at all, fails: the netlist was then not read.
proc missing_rfmode {text cells} {
    set circuits [subcircuits $text]
    set missing {}
    dict for {cell nets} $cells {
        if {![dict exists $circuits $cell]} {
            error "the netlist has no subcircuit $cell"
        }
        set radio 0
        foreach words [dict get $circuits $cell] {
            set nodes {}
            set model ""
            set rfmode 0
            foreach word [lrange $words 1 end] {
                if {[regexp {^rfmode=(\S+)$} $word -> value]} {
                    set rfmode [expr {$value eq "1"}]
                } elseif {[string first = $word] < 0} {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            if {![regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
                continue
            }
            set touched 0
            foreach node [lrange $nodes 0 2] {
                if {$node in $nets} {
                    set touched 1
                }
            }
            if {!$touched} {
                continue
            }
            incr radio
            if {!$rfmode} {
                lappend missing "$cell [lindex $words 0]"
            }
        }
        if {$radio == 0} {
            error "$cell has no transistor on an RF net"
        }
    }
    return $missing
}

# KNOWN ANSWERS

set good {.subckt lna RFIN GATE SOURCE RFOUT VDD VSS IREF
xm1a cascode GATE SOURCE VSS sg13_lv_nmos w=120u l=0.13u ng=40 rfmode=1
XM2 RFOUT VDD cascode VSS sg13_lv_nmos w=120u
+ l=0.13u ng=40 rfmode=1
xmb IREF IREF VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
.ends lna
.subckt envdet RFOUT VDD VSS IBIAS VED
X4 VDD RFOUT buffer VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1
X5 buffer IBIAS VSS VSS sg13_lv_nmos w=4u l=2u pre_layout=0
.ends envdet
}

test rfmode-good {every device on an RF net carries rfmode=1, the bias diode is no RF device} -body {
    missing_rfmode $good $rf_nets
} -result {}

test rfmode-missing-cascode {a cascode device on the DC model is named} -body {
    missing_rfmode [string map {"+ l=0.13u ng=40 rfmode=1" "+ l=0.13u ng=40"} $good] $rf_nets
} -result {{lna xm2}}

test rfmode-zero {rfmode=0 counts as missing} -body {
    missing_rfmode [string map {"pre_layout=0 rfmode=1" "pre_layout=0 rfmode=0"} $good] $rf_nets
} -result {{envdet x4}}

test rfmode-no-cell {a netlist without the LNA fails} -body {
    missing_rfmode [string map {".subckt lna" ".subckt nokit_lna"} $good] $rf_nets
} -returnCodes error -result {the netlist has no subcircuit lna}

test rfmode-no-device {an envdet with no transistor on RFOUT fails} -body {
    missing_rfmode [string map {"VDD RFOUT buffer" "VDD INPUT buffer"} $good] $rf_nets
} -returnCodes error -result {envdet has no transistor on an RF net}

test rfmode-no-file {a missing netlist fails} -body {
    read_text [file join [tcltest::temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {no netlist *}

# GENERATED NETLISTS
# The netlists that signoff simulates for the whole circuit: the schematics, or the extractions of the
# drawn leaves once their layout is listed.
test rfmode-generated {every RF device of the simulated netlists runs the RF model} -body {
    cd $root
    exec signoff sim signoff/crestsense.toml lna_ac --corner tt
    set netlist [file join $root build signoff crestsense.sim.lna_ac spec lna_ac tt cells.spice]
    missing_rfmode [read_text $netlist] $rf_nets
} -result {}

file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
