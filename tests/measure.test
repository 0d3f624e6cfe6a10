package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure.tcl]
source [file join $root bench post.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A wrdata-like table: header words, then rows.
proc write_table {path names rows} {
    set text " [join $names {  }]\n"
    foreach row $rows {
        append text " [join [lmap value $row {format %.9e $value}] {  }]\n"
    }
    write_file $path $text
}

set scratch [file join [tcltest::temporaryDirectory] measure-[pid]]
file mkdir $scratch

# TABLES

test table-complex {a repeated name makes a complex column} -body {
    write_table $scratch/t.dat {frequency v(a) v(a) v(b)} {{1e9 0.5 -0.25 2.0} {2e9 0.1 0.2 3.0}}
    set table [measure::read_table $scratch/t.dat]
    list [measure::complex_column $table v(a)] [measure::column $table v(b)]
} -result {{{5.000000000e-01 -2.500000000e-01} {1.000000000e-01 2.000000000e-01}} {2.000000000e+00 3.000000000e+00}}

test table-missing {a missing table fails} -body {
    measure::read_table $scratch/none.dat
} -returnCodes error -match glob -result {no table *}

test table-empty {a header alone fails} -body {
    write_file $scratch/e.dat " frequency v(a)\n"
    measure::read_table $scratch/e.dat
} -returnCodes error -match glob -result {*holds no data}

test table-garbled {a word among the numbers fails} -body {
    write_file $scratch/g.dat " time v(a)\n 0.0 1.0\n 1e-9 nan?\n"
    measure::read_table $scratch/g.dat
} -returnCodes error -match glob -result {*is no number}

test table-ragged {a short row fails} -body {
    write_file $scratch/r.dat " time v(a)\n 0.0 1.0\n 1e-9\n"
    measure::read_table $scratch/r.dat
} -returnCodes error -match glob -result {*fields*}

test table-column {an absent column fails} -body {
    write_table $scratch/c.dat {time v(a)} {{0 1} {1 2}}
    measure::column [measure::read_table $scratch/c.dat] v(b)
} -returnCodes error -result {the table has no column v(b)}

# GAIN, S11, NOISE FIGURE

test gain-known {output over input, 20 dB} -body {
    set frequencies {2.43e9 2.44e9 2.45e9}
    set output {{1 0} {0.6 0.8} {1 0}}
    set input {{1 0} {0 0.1} {1 0}}
    near [measure::gain_db $frequencies $output $input 2.44e9] 20.0 1e-9
} -result 1

test gain-order {input and output swapped gives the opposite sign} -body {
    near [measure::gain_db {2.44e9} {{0 0.1}} {{0.6 0.8}} 2.44e9] -20.0 1e-9
} -result 1

test gain-no-point {a sweep without the tone frequency fails} -body {
    measure::gain_db {2.43e9 2.45e9} {{1 0} {1 0}} {{1 0} {1 0}} 2.44e9
} -returnCodes error -match glob -result {*no point at*}

# port voltages that give |S11| of 0.1, 0.3 and 0.2 inside the band and 0.9 outside
proc port_voltage {s11} {
    list [expr {(1.0 + $s11) / 2.0}] 0.0
}
test s11-worst-rising {the worst in-band point, placed late} -body {
    set frequencies {2.30e9 2.40e9 2.44e9 2.48e9 2.60e9}
    set ports [lmap s {0.9 0.1 0.2 0.3 -0.9} {port_voltage $s}]
    near [measure::s11_worst_db $frequencies $ports 2.40e9 2.48e9] [expr {20 * log10(0.3)}] 1e-9
} -result 1

test s11-worst-falling {the worst in-band point, placed early} -body {
    set frequencies {2.30e9 2.40e9 2.44e9 2.48e9 2.60e9}
    set ports [lmap s {0.9 -0.3 0.2 0.1 -0.9} {port_voltage $s}]
    near [measure::s11_worst_db $frequencies $ports 2.40e9 2.48e9] [expr {20 * log10(0.3)}] 1e-9
} -result 1

test s11-matched {a matched port, V = 1/2, is far below -40 dB} -body {
    expr {[measure::s11_worst_db {2.40e9 2.48e9} {{0.5 0.001} {0.5 -0.001}} 2.40e9 2.48e9] < -40}
} -result 1

test s11-no-band {a sweep outside the band fails} -body {
    measure::s11_worst_db {1e9 2e9} {{0.5 0} {0.5 0}} 2.40e9 2.48e9
} -returnCodes error -match glob -result {*0 points*}

test nf-known {twice the source's noise is 6.02 dB} -body {
    near [measure::noise_figure_db 2e-9 1e-9] 6.0206 1e-4
} -result 1

test nf-swapped {less total than source noise fails} -body {
    measure::noise_figure_db 1e-9 2e-9
} -returnCodes error -match glob -result {*no noise figure}

# LOOP

# A driver of gain G and output impedance Zo into a load of admittance Yin has T = G / (1 + Zo Yin).
proc probe_runs {g zo yin} {
    set zy [measure::cmul $zo $yin]
    set d [measure::cadd [measure::cadd {1.0 0.0} $g] $zy]
    set vb [measure::cdiv {1.0 0.0} $d]
    set va [measure::csub $vb {1.0 0.0}]
    set v2 [measure::cdiv $zo $d]
    set iin [measure::cmul $yin $v2]
    set io [measure::csub $iin {1.0 0.0}]
    list $va $vb $io $iin
}
test ratio-loaded {the probe recovers a loaded return ratio} -body {
    set g {40.0 -30.0}
    set zo {1000.0 200.0}
    set yin {1e-4 5e-4}
    set expected [measure::cdiv $g [measure::cadd {1.0 0.0} [measure::cmul $zo $yin]]]
    set ratio [measure::return_ratio {*}[probe_runs $g $zo $yin]]
    list [near [lindex $ratio 0] [lindex $expected 0] 1e-9] [near [lindex $ratio 1] [lindex $expected 1] 1e-9]
} -result {1 1}

# Two real poles: 1e3 and 1e6 rad/s, DC gain 1000. The margin follows from the unity crossing.
proc two_pole_sweep {gain p1 p2} {
    set frequencies {}
    set ratios {}
    for {set k 0} {$k <= 800} {incr k} {
        set f [expr {10.0 ** (1.0 + $k / 100.0)}]
        set w [expr {2 * acos(-1) * $f}]
        set ratio [measure::cdiv [list $gain 0.0] [measure::cmul [list 1.0 [expr {$w / $p1}]] [list 1.0 [expr {$w / $p2}]]]]
        lappend frequencies $f
        lappend ratios $ratio
    }
    list $frequencies $ratios
}
proc two_pole_margin {gain p1 p2} {
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x = w^2
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $gain * $gain}]
    set x [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set w [expr {sqrt($x)}]
    expr {180.0 - (atan($w / $p1) + atan($w / $p2)) * 180.0 / acos(-1)}
}
test pm-two-pole {a two-pole loop's margin} -body {
    lassign [two_pole_sweep 1000.0 1e3 1e6] frequencies ratios
    set expected [two_pole_margin 1000.0 1e3 1e6]
    list [near [measure::phase_margin_deg $frequencies $ratios] $expected 0.2] [expr {$expected > 40 && $expected < 60}]
} -result {1 1}

test pm-inverted {an inverted loop reads 180 degrees less} -body {
    lassign [two_pole_sweep 1000.0 1e3 1e6] frequencies ratios
    set inverted [lmap ratio $ratios {measure::cmul {-1.0 0.0} $ratio}]
    set expected [expr {[two_pole_margin 1000.0 1e3 1e6] - 180.0}]
    near [measure::phase_margin_deg $frequencies $inverted] $expected 0.2
} -result 1

# Two crossings: unity gain falls at 30 deg margin and at 70 deg margin; the worst is kept in either order.
proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}
test pm-worst-first {the worse crossing comes first} -body {
    set ratios [list [polar 10 -10] [polar 2 -150] [polar 0.5 -150] [polar 2 -110] [polar 0.5 -110]]
    near [measure::phase_margin_deg {1 2 3 4 5} $ratios] 30.0 1e-9
} -result 1

test pm-worst-last {the worse crossing comes last} -body {
    set ratios [list [polar 10 -10] [polar 2 -110] [polar 0.5 -110] [polar 2 -150] [polar 0.5 -150]]
    near [measure::phase_margin_deg {1 2 3 4 5} $ratios] 30.0 1e-9
} -result 1

test pm-no-crossing {a loop that never falls through one fails} -body {
    measure::phase_margin_deg {1 2 3} [list [polar 10 0] [polar 5 -90] [polar 2 -120]]
} -returnCodes error -match glob -result {*never falls*}

test pm-low-start {a loop below one at the start fails} -body {
    measure::phase_margin_deg {1 2 3} [list [polar 0.5 0] [polar 0.4 -90] [polar 0.2 -120]]
} -returnCodes error -match glob -result {*below one*}

# LINE FIT

# y = x + c x^2 on 21 even points over [-1, 1]: the fit is y = x + c m with m = mean(x^2) = 0.3666...,
# so the worst deviation is c (1 - m) at the ends, over a span of 2.
proc bowed_line {slope c} {
    set xs {}
    set ys {}
    for {set k -10} {$k <= 10} {incr k} {
        set x [expr {$k / 10.0}]
        lappend xs $x
        lappend ys [expr {$slope * $x + $c * $x * $x + 0.5}]
    }
    list $xs $ys
}
test line-bowed {a bowed line's error in % of span} -body {
    lassign [bowed_line 1.0 0.02] xs ys
    near [measure::line_error_pct $xs $ys -1.0 1.0] [expr {100 * 0.02 * (1 - 7.7 / 21) / 2}] 1e-9
} -result 1

test line-falling {a falling line reads the same} -body {
    lassign [bowed_line -1.0 0.02] xs ys
    near [measure::line_error_pct $xs $ys -1.0 1.0] [expr {100 * 0.02 * (1 - 7.7 / 21) / 2}] 1e-9
} -result 1

# One bump of 0.1 on y = x over x = 0..10: its residual is 0.1 (1 - 1/11 - (x - 5)^2 / 110) and the slope
# moves by 0.1 (x - 5) / 110, so a bump at 2 and one at 8 read differently.
proc bumped_line {position} {
    set xs {}
    set ys {}
    for {set x 0} {$x <= 10} {incr x} {
        lappend xs $x
        lappend ys [expr {$x == $position ? $x + 0.1 : double($x)}]
    }
    list $xs $ys
}
proc bump_error {position} {
    set residual [expr {0.1 * (1 - 1 / 11.0 - ($position - 5) ** 2 / 110.0)}]
    set span [expr {10 * (1 + 0.1 * ($position - 5) / 110.0)}]
    expr {100 * $residual / $span}
}
test line-bump-early {a bump early in the sweep} -body {
    lassign [bumped_line 2] xs ys
    near [measure::line_error_pct $xs $ys 0 10] [bump_error 2] 1e-9
} -result 1

test line-bump-late {a bump late in the sweep} -body {
    lassign [bumped_line 8] xs ys
    near [measure::line_error_pct $xs $ys 0 10] [bump_error 8] 1e-9
} -result 1

test line-range {points outside the range are left out} -body {
    lassign [bowed_line 1.0 0.02] xs ys
    lappend xs 1.5 -1.5
    lappend ys 9.0 -9.0
    near [measure::line_error_pct $xs $ys -1.0 1.0] [expr {100 * 0.02 * (1 - 7.7 / 21) / 2}] 1e-9
} -result 1

test line-short-sweep {a sweep that stops short of the range's top fails} -body {
    lassign [bowed_line 1.0 0.02] xs ys
    measure::line_error_pct $xs $ys -1.0 1.5
} -returnCodes error -match glob -result {*does not reach*}

test line-few {too few points fail} -body {
    measure::line_error_pct {0 1 2} {0 1 2} 0 2
} -returnCodes error -match glob -result {*too few*}

test line-flat {a flat line fails} -body {
    measure::line_error_pct {0 1 2 3 4 5} {1 1 1 1 1 1} 0 5
} -returnCodes error -match glob -result {*flat*}

# TRANSIENT

# Unevenly spaced samples of 0.3 + 0.05 sin(wt + 0.4) + 0.02 sin(2wt) over 20 periods at 2.44 GHz.
proc tone_samples {amplitude} {
    set f 2.44e9
    set w [expr {2 * acos(-1) * $f}]
    set stop [expr {20 / $f}]
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < $stop} {
        lappend times $t
        lappend values [expr {0.3 + $amplitude * sin($w * $t + 0.4) + 0.02 * sin(2 * $w * $t)}]
        set t [expr {$t + ($k % 3 == 0 ? 4e-12 : 9e-12)}]
        incr k
    }
    lappend times $stop
    lappend values [expr {0.3 + $amplitude * sin($w * $stop + 0.4) + 0.02 * sin(2 * $w * $stop)}]
    list $times $values
}
test fourier-known {the tone's amplitude from uneven samples} -body {
    lassign [tone_samples 0.05] times values
    near [measure::fourier_amplitude $times $values 2.44e9 0.0 [lindex $times end]] 0.05 2.5e-4
} -result 1

test fourier-uncovered {a window past the run fails} -body {
    lassign [tone_samples 0.05] times values
    measure::fourier_amplitude $times $values 2.44e9 0.0 1e-6
} -returnCodes error -match glob -result {*does not cover*}

test clip-edges {a window between samples is cut at its edges} -body {
    measure::clip {0 1 2 3 4} {0 10 20 30 40} 0.5 2.5
} -result {{0.5 1 2 2.5} {5.0 10 20 25.0}}

test mean-window {the mean of a ramp over part of it} -body {
    measure::mean {0 1 2 3 4} {0 10 20 30 40} 0.5 2.5
} -result 15.0

test extremes-window {the extremes inside a window} -body {
    list [measure::minimum {0 1 2 3 4} {5 -1 3 -7 9} 0.5 2.5] [measure::maximum {0 1 2 3 4} {5 -1 3 -7 9} 0.5 2.5]
} -result {-2.0 3}

test clip-backwards {time that runs backwards fails} -body {
    measure::mean {0 1 1 3} {0 1 2 3} 0 3
} -returnCodes error -match glob -result {*does not rise*}

test power-known {1.2 V at 6 mA with ripple is 7.2 mW} -body {
    lassign [tone_samples 0.001] times ripple
    set amperes [lmap r $ripple {expr {6e-3 + ($r - 0.3)}}]
    set volts [lmap r $ripple {expr {1.2}}]
    near [measure::supply_power $times $volts $amperes 0.0 [lindex $times end]] 7.2e-3 2e-6
} -result 1

test power-reversed {current into the supply fails} -body {
    measure::supply_power {0 1 2 3} {1.2 1.2 1.2 1.2} {-6e-3 -6e-3 -6e-3 -6e-3} 0 3
} -returnCodes error -match glob -result {*no power*}

# WHOLE BENCHES FROM TABLES

# Benches are run as commands so that their printed figures and exit codes are seen as signoff sees them.
proc run_post {bench folder} {
    set tclsh [info nameofexecutable]
    set script [file join $::root bench post.tcl]
    set code [catch {exec $tclsh $script $bench $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $code [string trim $output]
}

proc figures_of {output} {
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline {(\w+) = ([-0-9.]+)} $output] {
        dict set figures $name $value
    }
    return $figures
}

# The lines of a bench's output that are no figures, such as the reasons for those not measured.
proc failures_of {output} {
    lsearch -all -inline -not -regexp [split $output "\n"] {^\w+ = }
}

# One AC point at the tone, with RFIN and RFOUT as complex voltages.
proc write_ac_point {path input output} {
    write_table $path {frequency v(rfin) v(rfin) v(rfout) v(rfout)} [list [list 2.44e9 {*}$input {*}$output]]
}

# A 20 ns run at 5 ps steps from 1.2 V at 6.75 mA. RFIN carries 24 mV of tone throughout, and RFOUT
# swings by swing (V) against it from 5 ns on. The AC run has a purely real gain of ac_gain.
proc write_top_run {folder swing ac_gain} {
    file mkdir $folder
    set w [expr {2 * acos(-1) * 2.44e9}]
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 5e-12}]
        set rfout [expr {1.1 - ($k > 1000 ? $swing : 0.0) * sin($w * $t)}]
        lappend rows [list $t [expr {0.6 + 0.024 * sin($w * $t)}] $rfout 1.2 -6.75e-3]
    }
    write_table $folder/top_tran.tran.dat {time v(rfin) v(rfout) v(vdd) i(vsupply)} $rows
    write_ac_point $folder/top_tran.ac.dat {0.5 0.0} [list [expr {-0.5 * $ac_gain}] 0.0]
}

test post-top-tran {gain, gain against AC and power from a whole transient table} -body {
    write_top_run $scratch/top_tran 0.192 7.5
    run_post top_tran $scratch/top_tran
} -result {0 {gain_db = 18.062
gain_vs_ac_db = 0.561
power_mw = 8.1000}}

test post-top-tran-ac-higher {an AC gain above the transient one reads a negative difference} -body {
    write_top_run $scratch/top_tran_low 0.18 8.0
    run_post top_tran $scratch/top_tran_low
} -result {0 {gain_db = 17.501
gain_vs_ac_db = -0.561
power_mw = 8.1000}}

test post-top-tran-ac-complex {the AC gain is the ratio of magnitudes, with parts in the imaginary columns} -body {
    set folder $scratch/top_tran_complex
    write_top_run $folder 0.192 1.0
    # 7.5 times the input, turned by 127 degrees; the real parts alone read 3.5
    write_ac_point $folder/top_tran.ac.dat {0.3 -0.4} {1.05 3.6}
    lindex [run_post top_tran $folder] 1
} -result {gain_db = 18.062
gain_vs_ac_db = 0.561
power_mw = 8.1000}

test post-top-tran-ac-missing {a run without its AC table fails that figure alone} -body {
    set folder $scratch/top_tran_no_ac
    write_top_run $folder 0.192 7.5
    file delete $folder/top_tran.ac.dat
    lassign [run_post top_tran $folder] code output
    set failures [failures_of $output]
    list $code [dict keys [figures_of $output]] [llength $failures] \
        [regexp {^gain_vs_ac_db: not measured: no table \S+/top_tran.ac.dat$} [lindex $failures 0]]
} -result {1 {gain_db power_mw} 1 1}

test post-top-tran-ac-garbled {a garbled AC table fails the gain against AC} -body {
    set folder $scratch/top_tran_ac_garbled
    write_top_run $folder 0.192 7.5
    write_file $folder/top_tran.ac.dat " frequency v(rfin) v(rfin) v(rfout) v(rfout)\n 2.44e9 0.5 0.0 -3.75 0.0j\n"
    lassign [run_post top_tran $folder] code output
    list $code [dict keys [figures_of $output]] [regexp {gain_vs_ac_db: not measured: table \S+/top_tran.ac.dat: '0.0j' under v\(rfout\).im is no number} $output]
} -result {1 {gain_db power_mw} 1}

# Three loop runs whose margins differ: the bench reports the worst, wherever it stands.
proc write_loop_runs {folder poles} {
    file mkdir $folder
    foreach share {50 100 150} p2 $poles {
        set voltage {}
        set current {}
        for {set k 0} {$k <= 400} {incr k} {
            set f [expr {10.0 ** (1.0 + $k / 50.0)}]
            set w [expr {2 * acos(-1) * $f}]
            set g [measure::cdiv {1000.0 0.0} [measure::cmul [list 1.0 [expr {$w / 1e3}]] [list 1.0 [expr {$w / $p2}]]]]
            # a driver of 1 ohm into 1 mS keeps the loop's own ratio g / 1.001
            lassign [probe_runs $g {1.0 0.0} {1e-3 0.0}] va vb io iin
            lappend voltage [list $f {*}$va {*}$vb]
            lappend current [list $f {*}[measure::cmul {-1.0 0.0} $io]]
        }
        write_table $folder/isense_loop.v$share.dat {frequency v(aout) v(aout) v(pg) v(pg)} $voltage
        write_table $folder/isense_loop.i$share.dat {frequency i(vprobe) i(vprobe)} $current
    }
}
proc loop_margin {p2} {
    two_pole_margin [expr {1000.0 / 1.001}] 1e3 $p2
}

test post-loop-worst-last {the worst margin at 150 %} -body {
    write_loop_runs $scratch/loop_last {4e6 2e6 1e6}
    lassign [run_post isense_loop $scratch/loop_last] code output
    regexp {pm_deg = ([-0-9.]+)} $output -> margin
    list $code [near $margin [loop_margin 1e6] 0.3]
} -result {0 1}

test post-loop-worst-first {the worst margin at 50 %} -body {
    write_loop_runs $scratch/loop_first {1e6 2e6 4e6}
    lassign [run_post isense_loop $scratch/loop_first] code output
    regexp {pm_deg = ([-0-9.]+)} $output -> margin
    list $code [near $margin [loop_margin 1e6] 0.3]
} -result {0 1}

test post-loop-missing {a missing run at 100 % fails} -body {
    write_loop_runs $scratch/loop_gap {1e6 2e6 4e6}
    file delete $scratch/loop_gap/isense_loop.i100.dat
    lindex [run_post isense_loop $scratch/loop_gap] 0
} -result 1

# Ved settles at 0.37, 0.38, 0.40 and 0.45 V over a 20 ns segment and three of 120 ns, with 1 mV of
# ripple at the tone. RFIN carries 11.25, 25 and 45 mV of tone and RFOUT swings by 90, 160 and 290 mV,
# a gain of 8 at -35 dBm that compresses above it. M2's gate less its threshold is 0.80 V with the tone
# off and 0.78 V with it on. The AC run has a purely real gain of 7.5.
proc write_ved_run {folder} {
    file mkdir $folder
    set w [expr {2 * acos(-1) * 2.44e9}]
    set rows {}
    for {set k 0} {$k <= 19000} {incr k} {
        set t [expr {$k * 20e-12}]
        set segment [expr {min(3, max(0, int(($t + 100e-9 - 1e-12) / 120e-9)))}]
        set ved [expr {[lindex {0.37 0.38 0.40 0.45} $segment] + 0.001 * sin($w * $t)}]
        set rfin [expr {[lindex {0.0 0.01125 0.025 0.045} $segment] * sin($w * $t)}]
        set rfout [expr {1.09 - [lindex {0.0 0.09 0.16 0.29} $segment] * sin($w * $t)}]
        set edge [expr {$segment == 0 ? 0.80 : 0.78}]
        lappend rows [list $t $ved $rfin $rfout $edge]
    }
    write_table $folder/ved_step.tran.dat {time v(vedraw) v(rfin) v(rfout) gate_less_vth} $rows
    write_ac_point $folder/ved_step.ac.dat {0.5 0.0} {-3.75 0.0}
}

test post-ved-step {gain against AC, rise, peaks and downswing from a stepped run} -body {
    write_ved_run $scratch/ved_step
    lassign [run_post ved_step $scratch/ved_step] code output
    set figures [figures_of $output]
    list $code [lindex [dict keys $figures] 0] [dict get $figures gain_vs_ac_db] [near [dict get $figures rise_mv] 70.0 0.01] \
        [near [dict get $figures rfout_peak_m30_v] 0.16 0.0005] [near [dict get $figures rfout_peak_m25_v] 0.29 0.0005] \
        [near [dict get $figures downswing_m30_v] 0.13 0.0005] [near [dict get $figures downswing_m25_v] 0.0 0.0005]
} -result {0 gain_vs_ac_db 0.561 1 1 1 1 1}

test post-ved-step-compression {the gain at -35 dBm less the gain at -25 dBm, positive when it compresses} -body {
    write_ved_run $scratch/ved_compression
    lassign [run_post ved_step $scratch/ved_compression] code output
    # 8 at -35 dBm against 0.29 / 0.045 at -25 dBm
    list $code [near [dict get [figures_of $output] compression_m25_db] [expr {20 * log10(8 * 0.045 / 0.29)}] 0.005]
} -result {0 1}

test post-ved-step-ac-missing {a run without its AC table fails the gain against AC alone} -body {
    set folder $scratch/ved_no_ac
    write_ved_run $folder
    file delete $folder/ved_step.ac.dat
    lassign [run_post ved_step $folder] code output
    set failures [failures_of $output]
    list $code [llength $failures] [regexp {^gain_vs_ac_db: not measured: no table \S+/ved_step.ac.dat$} [lindex $failures 0]] \
        [dict exists [figures_of $output] rise_mv] [dict exists [figures_of $output] downswing_m25_v]
} -result {1 1 1 1 1}

# A tone_step bench in four tables.
# ADC run with the tone off, at 20 ps steps from start to adc_stop (s): VCS and VEDRAW start at their
# operating point (final), are pulled to VSS at 0 ns and close in on final + first from 10 mV above it
# between 20 and 200 ns. Each is then pulled to the other's level and closes in on final + second from
# 5 mV above it between 220 and 380 ns.
# ADC runs with the tone on, 0 to 510 ns at 20 ps: in the held run VED and VEDREF creep up by 20 mV
# from 0.3 V. The switched run is the held one until 110 ns, then pulled 0.3 V low and back to held +
# first by 300 ns, then kicked 0.2 V high at 310 ns and back to held + second by 500 ns.
# Tone run, at 5 ps steps from the operating point to stop (s): the tone's level is 0 until 40 ns, 0.1
# until 55 ns and 1 after. RFIN carries 30 mV times the level. RFOUT swings by gain times RFIN at the
# tenth and by swing (V) at the full tone, with an extra dip of 50 mV over 1 ns at dip (s). VEDRAW
# rises by rise (V) times the level squared, with 1 mV of ripple times the level, refdet's raw level by
# ref_rise, and Vcs by 1 mV times the level. Each difference stage reads its REF node (0.149 V) plus
# 1 mV at the operating point, and from 2 ns on that less injection plus its gain times the change of
# its raw level. With the full tone M2's gate falls from 1.15 to 1.14 V and its threshold from 0.50 to
# 0.45 V, and each follower swings by 100 uA around 120 uA. 10 mV of the full tone reaches the board's
# resistive part (-30 dBm), with a quadrature current in its reactive part. AC run: a purely real gain
# of ac_gain.
proc write_tone_run {folder args} {
    set options [dict merge {vcs {0.400 -2e-3 0.5e-3} vedraw {0.370 -0.3e-3 0.8e-3} start 0.0
        adc_stop 400e-9 ved {0.6e-3 -0.4e-3} vedref {-0.2e-3 0.9e-3} held_stop 510e-9
        gain 8.0 ac_gain 7.5 rise 0.030 ref_rise 0.040 ds_gain 8.0 ref_ds_gain 7.5 injection 2e-3
        swing 0.2 dip 100e-9 stop 205e-9 sign 1.0} $args]
    file mkdir $folder

    # ADC track phases, tone off
    set rows {}
    set first_step [expr {round([dict get $options start] / 20e-12)}]
    set last_step [expr {round([dict get $options adc_stop] / 20e-12)}]
    for {set k $first_step} {$k <= $last_step} {incr k} {
        set levels {}
        foreach name {vcs vedraw} other {vedraw vcs} {
            lassign [dict get $options $name] final first second
            set from [lindex [dict get $options $other] 0]
            if {$k == 0} {
                set level $final
            } elseif {$k <= 1000} {
                set level [expr {($final + $first + 0.01) * $k / 1000.0}]
            } elseif {$k <= 10000} {
                set level [expr {$final + $first + 0.01 * (10000 - $k) / 9000.0}]
            } elseif {$k <= 11000} {
                set level [expr {$from + ($final + $second + 0.005 - $from) * ($k - 10000) / 1000.0}]
            } else {
                set level [expr {$final + $second + 0.005 * max(0.0, 19000 - $k) / 8000.0}]
            }
            lappend levels $level
        }
        lappend rows [list [expr {$k * 20e-12}] {*}$levels]
    }
    write_table $folder/tone_step.adc.dat {time v(vcs) v(vedraw)} $rows

    # ADC track phases, tone on
    set held {}
    set switched {}
    set last_step [expr {round([dict get $options held_stop] / 20e-12)}]
    for {set k 0} {$k <= $last_step} {incr k} {
        set t [expr {$k * 20e-12}]
        set creep [expr {0.3 + 0.02 * $t / 510e-9}]
        set levels {}
        foreach name {ved vedref} {
            lassign [dict get $options $name] first second
            if {$k <= 5500} {
                set error 0.0
            } elseif {$k <= 15000} {
                set error [expr {-0.3 + (0.3 + $first) * ($k - 5500) / 9500.0}]
            } elseif {$k <= 15500} {
                set error $first
            } elseif {$k <= 25000} {
                set error [expr {0.2 + ($second - 0.2) * ($k - 15500) / 9500.0}]
            } else {
                set error $second
            }
            lappend levels [expr {$creep + $error}]
        }
        lappend held [list $t $creep $creep]
        lappend switched [list $t {*}$levels]
    }
    write_table $folder/tone_step.adc_held.dat {time v(ved) v(vedref)} $held
    write_table $folder/tone_step.adc_on.dat {time v(ved) v(vedref)} $switched

    # tone run
    set w [expr {2 * acos(-1) * 2.44e9}]
    set rows {}
    set last_step [expr {round([dict get $options stop] / 5e-12)}]
    set raw_off [lindex [dict get $options vedraw] 0]
    for {set k 0} {$k <= $last_step} {incr k} {
        set t [expr {$k * 5e-12}]
        set level [expr {$k <= 8000 ? 0.0 : ($k <= 11000 ? 0.1 : 1.0)}]
        set sine [expr {sin($w * $t)}]
        set raw [expr {$raw_off + [dict get $options rise] * $level ** 2 + 0.001 * $level * $sine}]
        set refraw [expr {0.36 + [dict get $options ref_rise] * $level ** 2}]
        if {$k == 0} {
            set ved 0.150
            set vedref 0.150
        } else {
            set ved [expr {0.150 - [dict get $options injection] + [dict get $options ds_gain] * ($raw - $raw_off)}]
            set vedref [expr {0.150 - [dict get $options injection] + [dict get $options ref_ds_gain] * ($refraw - 0.36)}]
        }
        set vcs [expr {[lindex [dict get $options vcs] 0] + 0.001 * $level}]
        set rfin [expr {0.03 * $level * $sine}]
        set swing [expr {$level == 1.0 ? [dict get $options swing] : 0.03 * $level * [dict get $options gain]}]
        set rfout [expr {1.09 - $swing * $sine}]
        if {abs($t - [dict get $options dip]) < 0.5e-9} {
            set rfout [expr {$rfout - 0.05}]
        }
        set board [expr {0.01 * $level * sin($w * $t + 0.3)}]
        set current [expr {[dict get $options sign] * ($board / 50.0 + 0.01 * $level / 40.0 * cos($w * $t + 0.3))}]
        set gate [expr {$level == 1.0 ? 1.14 : 1.15}]
        set threshold [expr {$level == 1.0 ? 0.45 : 0.50}]
        set follower [expr {120e-6 + 100e-6 * $level * $sine}]
        lappend rows [list $t $ved $vedref $raw $refraw 0.149 0.149 $vcs $rfin $board $current $rfout \
            $gate $threshold $follower $follower]
    }
    write_table $folder/tone_step.tran.dat {time v(ved) v(vedref) v(vedraw) refraw ref ref_ref v(vcs) v(rfin)
        v(board) i(vsource) v(rfout) m2_gate m2_vth follower_ids ref_follower_ids} $rows

    write_ac_point $folder/tone_step.ac.dat {0.5 0.0} [list [expr {-0.5 * [dict get $options ac_gain]}] 0.0]
}

test post-tone-step {settling, gain against AC, both rises, sensor levels and emission from a tone step} -body {
    write_tone_run $scratch/tone_step
    lassign [run_post tone_step $scratch/tone_step] code output
    set figures [figures_of $output]
    list $code [dict get $figures settle_vcs_mv] [dict get $figures settle_vedraw_mv] [dict get $figures settle_ved_mv] \
        [dict get $figures settle_vedref_mv] [dict get $figures gain_vs_ac_db] \
        [near [dict get $figures tone_rise_mv] 30.0 0.01] [near [dict get $figures ref_rise_mv] 40.0 0.01] \
        [dict get $figures ved_off_v] [dict get $figures vcs_off_v] [dict get $figures vcs_on_v] \
        [near [dict get $figures emission_dbm] -30.0 0.05]
} -result {0 2.000 0.800 0.600 0.900 0.561 1 1 0.37000 0.40000 0.40100 1}

test post-tone-step-difference {pedestal, offset, injection, gain and top of each difference stage} -body {
    write_tone_run $scratch/tone_difference
    set figures [figures_of [lindex [run_post tone_step $scratch/tone_difference] 1]]
    lmap name {pedestal_v ds_offset_mv ds_injection_mv ds_gain amp_top_v
               ref_pedestal_v ref_ds_offset_mv ref_ds_injection_mv ref_ds_gain ref_amp_top_v} {dict get $figures $name}
} -result {0.14800 1.000 -2.000 8.000 0.38800 0.14800 1.000 -2.000 7.500 0.44800}

test post-tone-step-codes {amplified rises in codes, their ratio and the ADC's share} -body {
    write_tone_run $scratch/tone_codes
    set figures [figures_of [lindex [run_post tone_step $scratch/tone_codes] 1]]
    # 8 x 30 mV and 7.5 x 40 mV of a 1.0 V, 1024-code full scale
    list [near [dict get $figures amp_rise_codes] 245.76 0.01] [near [dict get $figures ref_amp_rise_codes] 307.2 0.01] \
        [near [dict get $figures rise_ratio] 0.8 0.0002] \
        [near [dict get $figures adc_share_db] [expr {20 * log10(245.76 / 244.26 * 308.7 / 307.2)}] 0.001]
} -result {1 1 1 1}

test post-tone-step-swapped-rises {a reference rise below the output's reads a ratio above one} -body {
    write_tone_run $scratch/tone_swapped rise 0.040 ref_rise 0.030 ds_gain 7.5 ref_ds_gain 8.0
    set figures [figures_of [lindex [run_post tone_step $scratch/tone_swapped] 1]]
    near [dict get $figures rise_ratio] 1.25 0.0003
} -result 1

test adc-share-known {equal rises of 100 codes lose 20 log(101.5 / 98.5) dB} -body {
    near [post::adc_share_db 100.0 100.0 1.5] [expr {20 * log10(101.5 / 98.5)}] 1e-9
} -result 1

test adc-share-orders {unequal rises give the worse sign's share in either order} -body {
    set worse [expr {20 * log10(50.0 / 48.5 * 201.5 / 200.0)}]
    list [near [post::adc_share_db 50.0 200.0 1.5] $worse 1e-9] [near [post::adc_share_db 200.0 50.0 1.5] $worse 1e-9]
} -result {1 1}

test adc-share-lost {a rise within the difference error reads no share} -body {
    post::adc_share_db 1.2 200.0 1.5
} -returnCodes error -match glob -result {*within the ADC's difference error}

set window_codes [dict create RATIO_LO_RESET 169 RATIO_HI_RESET 293]

test window-headroom-known {equal rises of 100 codes sit at 256, 1.5 LSB on each read up to 1.015/0.985 off} -body {
    lassign [post::window_headroom 100.0 100.0 $window_codes 1.5] low high
    list [near $low [expr {256 - 168.5 * 1.015 / 0.985}] 1e-9] [near $high [expr {293.5 * 0.985 / 1.015 - 256}] 1e-9]
} -result {1 1}

test window-headroom-orders {the rise over the reference, whichever is larger} -body {
    lassign [post::window_headroom 150.0 300.0 $window_codes 1.5] low_half high_half
    lassign [post::window_headroom 300.0 150.0 $window_codes 1.5] low_double high_double
    set up [expr {(1 + 1.5 / 150) / (1 - 1.5 / 300)}]
    set down [expr {(1 - 1.5 / 150) / (1 + 1.5 / 300)}]
    set up_double [expr {(1 + 1.5 / 300) / (1 - 1.5 / 150)}]
    set down_double [expr {(1 - 1.5 / 300) / (1 + 1.5 / 150)}]
    list [near $low_half [expr {128 - 168.5 / $down}] 1e-9] [near $high_half [expr {293.5 / $up - 128}] 1e-9] \
        [near $low_double [expr {512 - 168.5 / $down_double}] 1e-9] [near $high_double [expr {293.5 / $up_double - 512}] 1e-9]
} -result {1 1 1 1}

test window-headroom-lost {a rise within the difference error reads no headroom} -body {
    post::window_headroom 200.0 1.4 $window_codes 1.5
} -returnCodes error -match glob -result {*within the ADC's difference error}

test window-codes-missing {a missing header fails} -body {
    post::window_codes $scratch/no_windows.svh
} -returnCodes error -match glob -result {no file *no_windows.svh}

test window-codes-garbled {a header without the production window fails} -body {
    write_file $scratch/garbled_windows.svh "localparam logic \[9:0\] RATIO_LO_RESET = 10'd169;\n"
    post::window_codes $scratch/garbled_windows.svh
} -returnCodes error -match glob -result {the windows have no *}

test post-tone-step-headroom {the amplified rises' headroom to the shipped production window} -body {
    write_tone_run $scratch/tone_headroom
    set figures [figures_of [lindex [run_post tone_step $scratch/tone_headroom] 1]]
    lassign [post::window_headroom 245.76 307.2 [post::window_codes $post::windows] 1.5] low high
    list [near [dict get $figures ratio_headroom_low_codes] $low 0.01] [near [dict get $figures ratio_headroom_high_codes] $high 0.01]
} -result {1 1}

test post-tone-step-no-settling {a run with adc_settling at 0 reads no track phases and needs none} -body {
    set folder $scratch/tone_no_settling
    write_tone_run $folder
    file delete $folder/tone_step.adc.dat $folder/tone_step.adc_on.dat $folder/tone_step.adc_held.dat
    set ::env(SIGNOFF_ADC_SETTLING) 0
    lassign [run_post tone_step $folder] code output
    unset ::env(SIGNOFF_ADC_SETTLING)
    list $code [regexp {settle_} $output] [regexp {rise_ratio =} $output] [regexp {ratio_headroom_high_codes =} $output]
} -result {0 0 1 1}

test post-tone-step-settling-garbled {adc_settling that is no number fails the run} -body {
    set folder $scratch/tone_settling_garbled
    write_tone_run $folder
    set ::env(SIGNOFF_ADC_SETTLING) off
    lassign [run_post tone_step $folder] code output
    unset ::env(SIGNOFF_ADC_SETTLING)
    list $code $output
} -result {1 {tone_step: adc_settling is 'off'}}

test post-tone-step-no-reference {a reference detector that does not rise reads no ratio} -body {
    write_tone_run $scratch/tone_no_reference ref_rise 0.0
    lassign [run_post tone_step $scratch/tone_no_reference] code output
    list $code [regexp {rise_ratio =} $output] [regexp {rise_ratio: not measured: the reference rise is \S+ codes} $output] \
        [regexp {adc_share_db =} $output] [regexp {amp_rise_codes =} $output]
} -result {1 0 1 0 1}

test post-tone-step-ac-higher {an AC gain above the transient one reads a negative difference} -body {
    write_tone_run $scratch/tone_ac_higher gain 7.5 ac_gain 8.0
    lassign [run_post tone_step $scratch/tone_ac_higher] code output
    list $code [dict get [figures_of $output] gain_vs_ac_db]
} -result {0 -0.561}

test post-tone-step-ac-missing {a run without its AC table fails the gain against AC alone} -body {
    set folder $scratch/tone_no_ac
    write_tone_run $folder
    file delete $folder/tone_step.ac.dat
    lassign [run_post tone_step $folder] code output
    set failures [failures_of $output]
    set figures [figures_of $output]
    list $code [llength $failures] [regexp {^gain_vs_ac_db: not measured: no table \S+/tone_step.ac.dat$} [lindex $failures 0]] \
        [dict exists $figures settle_ved_mv] [dict exists $figures tone_rise_mv] [dict exists $figures follower_margin_pct]
} -result {1 1 1 1 1 1}

test post-tone-step-settle-order {the worse track phase is taken, whichever comes first and whatever its sign} -body {
    write_tone_run $scratch/tone_settle vcs {0.400 0.6e-3 -1.5e-3} vedraw {0.370 1.2e-3 0.2e-3} \
        ved {-0.3e-3 1.1e-3} vedref {0.7e-3 -0.2e-3}
    set figures [figures_of [lindex [run_post tone_step $scratch/tone_settle] 1]]
    lmap name {settle_vcs_mv settle_vedraw_mv settle_ved_mv settle_vedref_mv} {dict get $figures $name}
} -result {1.500 1.200 1.100 0.700}

test post-tone-step-settle-start {an ADC run that does not start at its operating point reads no settling} -body {
    write_tone_run $scratch/tone_late start 20e-12
    lassign [run_post tone_step $scratch/tone_late] code output
    list $code [regexp {settle_vcs_mv =} $output] [regexp {settle_vcs_mv: not measured: the run starts at 2.0+e-11 s} $output] \
        [regexp {gain_vs_ac_db =} $output] [regexp {settle_ved_mv =} $output]
} -result {1 0 1 1 1}

test post-tone-step-held-missing {a tone-on ADC run without its held twin fails that settling alone} -body {
    set folder $scratch/tone_no_held
    write_tone_run $folder
    file delete $folder/tone_step.adc_held.dat
    lassign [run_post tone_step $folder] code output
    list $code [regexp {settle_ved_mv =} $output] [regexp {settle_vedref_mv: not measured: no table} $output] \
        [regexp {settle_vcs_mv =} $output] [regexp {rise_ratio =} $output]
} -result {1 0 1 1 1}

test post-tone-step-held-short {a held run that stops before the second track phase ends fails} -body {
    write_tone_run $scratch/tone_held_short held_stop 500e-9
    lassign [run_post tone_step $scratch/tone_held_short] code output
    list $code [regexp {settle_ved_mv =} $output] [regexp {settle_ved_mv: not measured: the run does not reach 510e-9 s} $output]
} -result {1 0 1}

test post-tone-step-margins {M2's margin against its tone-off gate and threshold, each follower's least current} -body {
    write_tone_run $scratch/tone_margins
    set figures [figures_of [lindex [run_post tone_step $scratch/tone_margins] 1]]
    list [near [dict get $figures m2_margin_v] 0.19 0.0005] [near [dict get $figures follower_margin_pct] [expr {100 / 6.0}] 0.05] \
        [near [dict get $figures ref_follower_margin_pct] [expr {100 / 6.0}] 0.05]
} -result {1 1 1}

test post-tone-step-trough-late {a trough late in the tone counts as one early} -body {
    write_tone_run $scratch/tone_late_dip dip 195e-9
    near [dict get [figures_of [lindex [run_post tone_step $scratch/tone_late_dip] 1]] m2_margin_v] 0.19 0.0005
} -result 1

test post-tone-step-overdriven {RFOUT below M2's edge reads a negative margin} -body {
    write_tone_run $scratch/tone_overdriven swing 0.45 dip 0
    near [dict get [figures_of [lindex [run_post tone_step $scratch/tone_overdriven] 1]] m2_margin_v] -0.01 0.0005
} -result 1

test post-tone-step-fall {a Ved that falls with the tone on reads a negative rise} -body {
    write_tone_run $scratch/tone_fall rise -0.030
    lassign [run_post tone_step $scratch/tone_fall] code output
    set figures [figures_of $output]
    list $code [near [dict get $figures tone_rise_mv] -30.0 0.01] [near [dict get $figures amp_rise_codes] -245.76 0.01] \
        [regexp {adc_share_db: not measured} $output]
} -result {1 1 1 1}

test post-tone-step-reversed-current {power flowing into the circuit from the board reads no emission} -body {
    write_tone_run $scratch/tone_reversed sign -1.0
    lassign [run_post tone_step $scratch/tone_reversed] code output
    list $code [regexp {emission_dbm =} $output] [regexp {m2_margin_v =} $output]
} -result {1 0 1}

test post-tone-step-short {a tone run that stops before the tone segment ends fails} -body {
    write_tone_run $scratch/tone_short stop 200e-9
    lassign [run_post tone_step $scratch/tone_short] code output
    list $code [regexp {tone_rise_mv =} $output] [regexp {m2_margin_v =} $output] [regexp {gain_vs_ac_db =} $output] \
        [regexp {settle_ved_mv =} $output] [regexp {pedestal_v =} $output] [regexp {rise_ratio =} $output]
} -result {1 0 0 1 1 1 0}

test post-tone-step-short-adc {an ADC run that stops before its second track phase ends fails the settling} -body {
    write_tone_run $scratch/tone_short_adc adc_stop 390e-9
    lassign [run_post tone_step $scratch/tone_short_adc] code output
    list $code [regexp {settle_vedraw_mv =} $output] [regexp {settle_vedraw_mv: not measured: the run does not reach 400e-9 s} $output] \
        [regexp {tone_rise_mv =} $output] [regexp {settle_ved_mv =} $output]
} -result {1 0 1 1 1}

test post-tone-step-no-probe {a run without the device probes fails those margins} -body {
    set folder $scratch/tone_no_probe
    write_tone_run $folder
    set channel [open $folder/tone_step.tran.dat]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    write_file $folder/tone_step.tran.dat [join [lmap line $lines {lrange $line 0 end-3}] "\n"]
    lassign [run_post tone_step $folder] code output
    list $code [regexp {m2_margin_v =} $output] [regexp {follower_margin_pct =} $output] [regexp {tone_rise_mv =} $output]
} -result {1 0 0 1}

test post-tone-step-garbled {a garbled tone run fails every figure read from it} -body {
    set folder $scratch/tone_garbled
    write_tone_run $folder
    set channel [open $folder/tone_step.tran.dat a]
    puts $channel " 2.0501e-07 0.4 0.4 0.4 0.4 0.149 0.149 0.4x 0.6 0 0 1.09 1.15 0.5 1e-4 1e-4"
    close $channel
    lassign [run_post tone_step $folder] code output
    list $code [dict keys [figures_of $output]] [regexp {tone_step: table \S+: '0.4x' under v\(vcs\) is no number} $output]
} -result {1 {settle_vcs_mv settle_vedraw_mv settle_ved_mv settle_vedref_mv} 1}

test post-tone-step-adc-garbled {a garbled ADC run fails the settling} -body {
    set folder $scratch/tone_adc_garbled
    write_tone_run $folder
    set channel [open $folder/tone_step.adc.dat a]
    puts $channel " 4.0001e-07 0.4 0.37x"
    close $channel
    lassign [run_post tone_step $folder] code output
    list $code [regexp {settle_v\w+_mv =} $output] [regexp {'0.37x' under v\(vedraw\) is no number} $output]
} -result {1 1 1}

# Vcs over 21 even steps of the LNA current from 3 to 9 mA, with a bow of c at the ends: the error is
# c (1 - 7.7 / 21) over the line's span of 0.4 V, as in line-bowed.
proc write_cell_sweep {folder c} {
    file mkdir $folder
    set rows {}
    for {set k -12} {$k <= 12} {incr k} {
        set u [expr {$k / 10.0}]
        set vcs [expr {abs($k) > 10 ? 0.4 + 0.2 * $u + 0.5 : 0.4 + 0.2 * $u + $c * $u * $u}]
        lappend rows [list [expr {6e-3 + 3e-3 * $u}] $vcs [expr {6e-3 + 3e-3 * $u}]]
    }
    write_table $folder/isense_cell.dc.dat {i-sweep v(vcs) isupply} $rows
}

test post-cell-straight {a straight Vcs reads no error} -body {
    write_cell_sweep $scratch/cell_straight 0.0
    run_post isense_cell $scratch/cell_straight
} -result {0 {lin_err_pct = 0.0000}}

test post-cell-bowed {a bowed Vcs reads its known error, points outside 3 to 9 mA left out} -body {
    write_cell_sweep $scratch/cell_bowed 0.004
    run_post isense_cell $scratch/cell_bowed
} -result {0 {lin_err_pct = 0.6333}}

test post-cell-missing {a run without its table fails} -body {
    file mkdir $scratch/cell_empty
    lindex [run_post isense_cell $scratch/cell_empty] 0
} -result 1

# VEDRAW settles at one level through the -35 dBm segment, another through the -25 dBm one and 10 mV
# above that through the last, with 1 mV of ripple at the tone. VED sits at 0.15 V until 300 ns and
# rises by gain times 10 mV after. The difference stage draws 90 uA from 1.2 V.
proc write_envdet_run {folder low high {gain 8.0}} {
    file mkdir $folder
    set w [expr {2 * acos(-1) * 2.44e9}]
    set rows {}
    for {set k 0} {$k <= 22500} {incr k} {
        set t [expr {$k * 20e-12}]
        set raw [expr {($t > 150e-9 ? $high : $low) + ($t > 300e-9 ? 0.01 : 0.0) + 0.001 * sin($w * $t)}]
        set ved [expr {0.15 + ($t > 300e-9 ? $gain * 0.01 : 0.0)}]
        lappend rows [list $t $raw $ved 1.2 -90e-6]
    }
    write_table $folder/envdet_cell.tran.dat {time v(vedraw) v(ved) v(vddamp) i(vamp)} $rows
}

test post-envdet-rise {a VEDRAW step of 70 mV reads its rise, and the difference stage its gain and power} -body {
    write_envdet_run $scratch/envdet_rise 0.38 0.45
    lassign [run_post envdet_cell $scratch/envdet_rise] code output
    set figures [figures_of $output]
    list $code [near [dict get $figures rise_mv] 70.0 0.01] [near [dict get $figures ds_gain] 8.0 0.01] \
        [dict get $figures ds_power_mw]
} -result {0 1 1 0.1080}

test post-envdet-swapped {segments in the other order read a negative rise, an inverting stage a negative gain} -body {
    write_envdet_run $scratch/envdet_swapped 0.45 0.38 -8.0
    lassign [run_post envdet_cell $scratch/envdet_swapped] code output
    set figures [figures_of $output]
    list $code [near [dict get $figures rise_mv] -70.0 0.01] [near [dict get $figures ds_gain] -8.0 0.01]
} -result {0 1 1}

test post-envdet-missing {a run without its table fails} -body {
    file mkdir $scratch/envdet_empty
    lindex [run_post envdet_cell $scratch/envdet_empty] 0
} -result 1

# A cell sweep whose output is 10 times its input at the tone, rotated by 90 degrees.
proc write_lna_cell_run {folder input output} {
    file mkdir $folder
    set rows {}
    foreach f {2.40e9 2.44e9 2.48e9} {
        lappend rows [list $f {*}$input {*}$output 0.5 0.0]
    }
    write_table $folder/lna_cell.ac.dat {frequency v(rfin) v(rfin) v(rfout) v(rfout) v(board) v(board)} $rows
}

test post-lna-cell-gain {an output 10 times the input reads 20 dB} -body {
    write_lna_cell_run $scratch/lna_cell {0.0 0.1} {0.6 0.8}
    run_post lna_cell $scratch/lna_cell
} -result {0 {gain_db = 20.000}}

test post-lna-cell-swapped {input and output swapped read -20 dB} -body {
    write_lna_cell_run $scratch/lna_cell_swapped {0.6 0.8} {0.0 0.1}
    run_post lna_cell $scratch/lna_cell_swapped
} -result {0 {gain_db = -20.000}}

test post-lna-cell-missing {a run without its table fails} -body {
    file mkdir $scratch/lna_cell_empty
    lindex [run_post lna_cell $scratch/lna_cell_empty] 0
} -result 1

test post-missing {a run folder without its table prints no figure and fails} -body {
    file mkdir $scratch/empty
    lindex [run_post lna_ac $scratch/empty] 0
} -result 1

test post-partial {a figure that cannot be measured is left out and fails the run} -body {
    set folder $scratch/lna_partial
    file mkdir $folder
    write_table $folder/lna_ac.ac.dat {frequency v(rfin) v(rfin) v(rfout) v(rfout) v(board) v(board)} \
        {{2.40e9 0.1 0 1 0 0.5 0.05} {2.44e9 0.1 0 1 0 0.5 0.0} {2.48e9 0.1 0 1 0 0.5 -0.05}}
    write_table $folder/lna_ac.noise.dat {frequency onoise_spectrum onoise_rsrc} {{2.44e9 1e-9 2e-9}}
    run_post lna_ac $folder
} -result {1 {gain_db = 20.000
s11_db = -20.000
nf_db: not measured: output noise 1.000000000e-09 against 2.000000000e-09 from the source is no noise figure}}

file delete -force $scratch
file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
