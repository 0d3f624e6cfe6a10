package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout rejoin.tcl]

proc device_line {netlist name} {
    foreach line [split $netlist "\n"] {
        if {[string equal -nocase [lindex $line 0] $name]} {
            return $line
        }
    }
    error "no line $name"
}

proc parameter {line key} {
    foreach word $line {
        if {[regexp "^${key}=(.*)$" $word -> value]} {
            return [rejoin::number $value]
        }
    }
    error "no $key in $line"
}

# KNOWN NETLISTS
# Two cells of two fingers share every net, as M1's two RF cells do; the follower is a third.

set schematic {.subckt amp IN OUT VDD VSS
xma mid IN SRC VSS sg13_lv_nmos w=6u l=0.13u ng=2 rfmode=1 ; first cell
xmb mid IN SRC VSS sg13_lv_nmos w=6u
+ l=0.13u ng=2 rfmode=1
xmf VDD OUT BUF VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xmbias BUF BIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
.ends amp
}

set extracted {* amp, extracted by Magic
.subckt amp IN OUT VDD VSS
X0 mid IN SRC VSS sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=3u l=0.13u pre_layout=0 rfmode=1
X1 SRC IN mid VSS sg13_lv_nmos ad=4p pd=4u as=8p ps=8u w=3u l=0.13u pre_layout=0 rfmode=1
X2 mid IN SRC VSS sg13_lv_nmos ad=16p pd=16u as=32p ps=32u w=3u l=0.13u pre_layout=0 rfmode=1
X3 mid IN SRC VSS sg13_lv_nmos ad=64p pd=64u as=128p ps=128u w=3u l=0.13u pre_layout=0 rfmode=1
X4 VDD OUT buf VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0 rfmode=1
X5 buf OUT VDD VSS sg13_lv_nmos ad=2p pd=2u as=3p ps=3u w=2u l=0.13u pre_layout=0 rfmode=1
X6 buf net_7 VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
Cw0 IN VSS 1.5e-15
Cw1 mid SRC 2e-15
.ends amp
}

test rejoin-devices {each schematic RF device stands once, with its own name, w and ng} -body {
    set netlist [rejoin::rejoin $schematic $extracted amp]
    lmap name {xma xmb xmf} {
        set line [device_line $netlist $name]
        list [lrange $line 1 5] [parameter $line w] [parameter $line ng]
    }
} -result {{{mid IN SRC VSS sg13_lv_nmos} 6e-6 2.0} {{mid IN SRC VSS sg13_lv_nmos} 6e-6 2.0} {{VDD OUT buf VSS sg13_lv_nmos} 4e-6 2.0}}

test rejoin-areas {areas and perimeters are summed on the net each finger touches} -body {
    set netlist [rejoin::rejoin $schematic $extracted amp]
    lmap name {xma xmb xmf} {
        set line [device_line $netlist $name]
        list {*}[lmap key {ad as} {format %.4g [expr {[parameter $line $key] * 1e12}]}] \
            {*}[lmap key {pd ps} {format %.4g [expr {[parameter $line $key] * 1e6}]}]
    }
} -result {{9 6 9 6} {80 160 80 160} {4 3 4 3}}

test rejoin-kept {wiring capacitors and other devices stay, no single RF finger is left} -body {
    set netlist [rejoin::rejoin $schematic $extracted amp]
    list [llength [regexp -all -inline -line {^Cw} $netlist]] [llength [regexp -all -inline -line {^X6 } $netlist]] \
        [llength [regexp -all -inline -line {^X[0-5] } $netlist]] [lindex [split [string trim $netlist] "\n"] end]
} -result {2 1 0 {.ends amp}}

test rejoin-plain-fingers {plain fingers that match a schematic device join it as one finger times m, with mean areas and no rfmode} -body {
    set plain [string map {"xmbias BUF BIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1" "xmbias buf BIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2"} $schematic]
    set fingers [string map {"X6 buf net_7 VSS" "X6 buf BIAS VSS"} $extracted]
    # X7 is the second finger, drawn the other way round
    set fingers [string map {"Cw0 IN" "X7 VSS BIAS buf VSS sg13_lv_nmos ad=5p pd=5u as=7p ps=7u w=2u l=2u pre_layout=0\nCw0 IN"} $fingers]
    set line [device_line [rejoin::rejoin $plain $fingers amp] xmbias]
    list [lrange $line 1 5] [parameter $line w] [parameter $line ng] [parameter $line m] \
        [format %.4g [expr {[parameter $line ad] * 1e12}]] [format %.4g [expr {[parameter $line as] * 1e12}]] \
        [format %.4g [expr {[parameter $line pd] * 1e6}]] [string match *rfmode* $line]
} -result {{buf BIAS VSS VSS sg13_lv_nmos} 2e-6 1.0 2.0 4 3 4 0}

test rejoin-plain-count {plain fingers fewer than the schematic's ng stay as extracted} -body {
    set plain [string map {"xmbias BUF BIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1" "xmbias buf BIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2"} $schematic]
    set netlist [rejoin::rejoin $plain [string map {"X6 buf net_7 VSS" "X6 buf BIAS VSS"} $extracted] amp]
    list [llength [regexp -all -inline -line {^X6 buf BIAS} $netlist]] [llength [regexp -all -inline -line {^xmbias } $netlist]]
} -result {1 0}

test rejoin-rf-apart {a plain finger never joins an RF device on the same nets} -body {
    set netlist [rejoin::rejoin $schematic [string map {"X5 buf OUT VDD VSS sg13_lv_nmos ad=2p pd=2u as=3p ps=3u w=2u l=0.13u pre_layout=0 rfmode=1" "X5 buf OUT VDD VSS sg13_lv_nmos ad=2p pd=2u as=3p ps=3u w=2u l=0.13u pre_layout=0\nX8 buf OUT VDD VSS sg13_lv_nmos ad=2p pd=2u as=3p ps=3u w=2u l=0.13u pre_layout=0 rfmode=1"} $extracted] amp]
    list [llength [regexp -all -inline -line {^X5 buf OUT VDD} $netlist]] [parameter [device_line $netlist xmf] ng]
} -result {1 2.0}

test rejoin-stray-finger {a finger on nets no schematic device has fails} -body {
    rejoin::rejoin $schematic [string map {"X5 buf OUT VDD" "X5 buf OUT2 VDD"} $extracted] amp
} -returnCodes error -match glob -result {amp: extracted RF finger X5 matches no schematic device*}

test rejoin-missing-finger {a schematic finger left unmatched fails} -body {
    rejoin::rejoin $schematic [string map {"X3 mid IN SRC VSS sg13_lv_nmos" "X3 mid IN2 SRC VSS sg13_lv_nmos"} $extracted] amp
} -returnCodes error -match glob -result {amp: extracted RF finger X3 matches no schematic device*}

test rejoin-count {fewer fingers than the schematic's fails} -body {
    rejoin::rejoin $schematic [regsub -line {^X3 .*$} $extracted {}] amp
} -returnCodes error -match glob -result {amp: 3 extracted fingers for 4 schematic fingers*}

test rejoin-width {a finger of another width fails} -body {
    rejoin::rejoin $schematic [string map {"ps=1u w=2u l=0.13u" "ps=1u w=2.5u l=0.13u"} $extracted] amp
} -returnCodes error -match glob -result {amp: extracted RF finger X4 matches no schematic device*}

test rejoin-no-cell {a netlist without the cell fails} -body {
    rejoin::rejoin $schematic [string map {".subckt amp" ".subckt nokit_amp"} $extracted] amp
} -returnCodes error -result {no subcircuit amp, or it is not closed}

test rejoin-garbled {a garbled number fails} -body {
    rejoin::rejoin $schematic [string map {"ad=4p" "ad=four"} $extracted] amp
} -returnCodes error -result {'four' is no number}

test rejoin-no-mos {a schematic with no MOS device fails} -body {
    rejoin::rejoin ".subckt amp IN OUT VDD VSS\nr1 IN OUT 1k\n.ends amp\n" $extracted amp
} -returnCodes error -result {amp: the schematic has no MOS device}

# GENERATED NETLISTS
# make rejoin runs before the tests in make check.
test rejoin-generated {the rejoined leaves hold each RF cell once, with its schematic fingers} -body {
    set result {}
    foreach cell {lna envdet} {
        set channel [open [file join $root build rejoined $cell.spice]]
        set netlist [read $channel]
        close $channel
        foreach line [split $netlist "\n"] {
            if {[string match *rfmode=1* $line]} {
                lappend result [list $cell [string tolower [lindex $line 0]] [parameter $line ng]]
            }
        }
    }
    lsort $result
} -result {{envdet xmfollower 6.0} {lna xm1a 40.0} {lna xm1b 40.0} {lna xm2a 40.0} {lna xm2b 40.0}}

tcltest::cleanupTests
