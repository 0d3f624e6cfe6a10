package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bist crossings.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set scratch [file join [tcltest::temporaryDirectory] crossings-[pid]]
file mkdir $scratch

set limits_text {kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[spec]]
name = "gain"
figure = "lna_ac.gain_db"
min = 15

[[spec]]
name = "noise_figure"
figure = "lna_ac.nf_db"
max = 4.5

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -12
stretch = true
}

# CORNERS

test corners-read {corners with their passives: fast, slow, or typical where none is named} -body {
    crossings::read_corners {include = "signoff/crestsense.toml"

[[corner]]
name = "ss_fastpass_hot"
process = "ss"
vdd = 1.14
temp = 125
res = "bcs"
params = {source_dtemp = -108.15}

[[corner]]
name = "ff_slowpass_hot"
process = "ff"
vdd = 1.14
temp = 125
res = "wcs"

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.2
temp = -40
}
} -result {{ss_fastpass_hot ss 1.14 125 fast} {ff_slowpass_hot ff 1.14 125 slow} {fs_cold fs 1.2 -40 typical}}

test corners-none {a configuration with no corner fails} -body {
    crossings::read_corners {include = "signoff/crestsense.toml"}
} -returnCodes error -result {no corner}

test corners-no-temperature {a corner without its temperature fails} -body {
    crossings::read_corners "\[\[corner\]\]\nname = \"fs_cold\"\nprocess = \"fs\"\nvdd = 1.2\n"
} -returnCodes error -result {a corner has no temp}

test corners-project {the crossings configuration names the eight crossings} -body {
    set channel [open [file join $root signoff crossings crossings.toml]]
    set rows [crossings::read_corners [read $channel]]
    close $channel
    lmap row $rows {lindex $row 0}
} -result {ss_fastpass_hot ss_fastpass_cold ff_lowsupply_hot ff_slowpass_hot fs_cold fs_hot sf_cold sf_hot}

# LIMITS

test limits-rows {binding rows with their bounds, the stretch row left out} -body {
    crossings::row_limits $limits_text
} -result {lna_ac.gain_db {15 {}} lna_ac.nf_db {{} 4.5}}

set own_text {include = "signoff/crestsense.toml"

[[spec]]
name = "tone_step_tank"
figure = "tone_step.gain_vs_ac_db"
min = -0.1
max = 0.1

[[spec]]
name = "tone_worst_m2"
figure = "model.m2_margin_worst_v"
min = 0
}

test limits-merged {the project's own rows join the locked ones, and judge the worst case's figures} -body {
    set limits [crossings::all_limits [list $limits_text $own_text]]
    list [dict get $limits lna_ac.gain_db] [dict get $limits tone_step.gain_vs_ac_db] \
        [dict get $limits tone_step_worst.m2_margin_v] [dict get $limits tone_step_worst.gain_vs_ac_db] \
        [dict exists $limits tone_step_worst.follower_margin_pct]
} -result {{15 {}} {-0.1 0.1} {0 {}} {-0.1 0.1} 0}

test limits-merged-garbled {a file with no row fails the merge} -body {
    crossings::all_limits [list $limits_text {kind = "models"}]
} -returnCodes error -result {no row judges a bench figure}

test limits-none {a file with no row fails} -body {
    crossings::row_limits {kind = "models"}
} -returnCodes error -result {no row judges a bench figure}

test limits-unbounded {a row with no bound fails} -body {
    crossings::row_limits "\[\[spec\]\]\nname = \"gain\"\nfigure = \"lna_ac.gain_db\"\n"
} -returnCodes error -result {the row on lna_ac.gain_db has no bound}

# FIGURES

test figures-read {figures as printed by a post script} -body {
    write_file $scratch/good.log "gain_db = 17.662\ns11_db = -12.389\nnf_db = 1.102e0\n"
    crossings::read_figures $scratch/good.log
} -result {gain_db 17.662 s11_db -12.389 nf_db 1.102e0}

test figures-garbled {a line of another form fails} -body {
    write_file $scratch/bad.log "gain_db = 17.662\nnf_db: not measured: no table\n"
    crossings::read_figures $scratch/bad.log
} -returnCodes error -match glob -result {*is no figure}

test figures-empty {an empty log fails} -body {
    write_file $scratch/empty.log ""
    crossings::read_figures $scratch/empty.log
} -returnCodes error -match glob -result {no figures in *}

test figures-missing {a missing log fails} -body {
    crossings::read_figures $scratch/none.log
} -returnCodes error -match glob -result {no figures in *}

# WORST OF SAMPLES

test worse-min-both-orders {on the low side the lower sample is kept, in either order} -body {
    list [crossings::worse 16.5 15.2 min] [crossings::worse 15.2 16.5 min]
} -result {15.2 15.2}

test worse-max-both-orders {on the high side the higher sample is kept, in either order} -body {
    list [crossings::worse 0.02 0.3 max] [crossings::worse 0.3 0.02 max]
} -result {0.3 0.3}

test worse-first {the first sample is kept as it is} -body {
    crossings::worse "" 0.7 max
} -result 0.7

test worse-abs-both-orders {on the side abs the larger magnitude is kept with its sign, in either order} -body {
    list [crossings::worse 0.05 -0.08 abs] [crossings::worse -0.08 0.05 abs] [crossings::worse -0.02 0.07 abs]
} -result {-0.08 -0.08 0.07}

test worse-no-side {without a side the later sample is kept} -body {
    crossings::worse 0.7 0.2 ""
} -result 0.2

test worse-garbled-side {an unknown side fails} -body {
    crossings::worse 0.7 0.2 lowest
} -returnCodes error -result {no side 'lowest'}

test direction-rows {a row's bound sets the side, before the figure's own} -body {
    set limits {lna_ac.gain_db {15 {}} lna_ac.nf_db {{} 4.5} tone_step.settle_vcs_mv {1 {}}}
    list [crossings::direction lna_ac.gain_db $limits] [crossings::direction lna_ac.nf_db $limits] \
        [crossings::direction tone_step.settle_vcs_mv $limits]
} -result {min max min}

test direction-two-sided {a row bounded on both sides about zero is worst by magnitude; off zero it has no side} -body {
    list [crossings::direction tone_step.gain_vs_ac_db {tone_step.gain_vs_ac_db {-0.1 0.1}}] \
        [catch {crossings::direction tone_step.gain_vs_ac_db {tone_step.gain_vs_ac_db {-0.1 0.3}}} message] $message
} -result {abs 1 {the row on tone_step.gain_vs_ac_db is two-sided off zero, so no side is worse}}

test direction-unbounded {margins are worst low and settling errors high; other figures have no side} -body {
    lmap key {tone_step_worst.m2_margin_v tone_step.follower_margin_pct tone_step.settle_vcs_mv tone_step.settle_ved_mv tone_step.vcs_on_v} {
        crossings::direction $key {}
    }
} -result {min min max max {}}

test misses-bounds {a figure below a minimum or above a maximum misses} -body {
    list [crossings::misses 14.9 {15 {}}] [crossings::misses 15.1 {15 {}}] [crossings::misses 2.1 {{} 2}] [crossings::misses 1.9 {{} 2}]
} -result {1 0 1 0}

# RUN SETS

test run-sets-worst-case {tone_step runs again at +1.5 dB on the 2:1 circle at eight phases, into its own folder} -body {
    set worst [lindex [crossings::run_sets] end]
    list [lrange $worst 0 1] [lindex $worst 4] [crossings::command $worst 2 {fs_cold sf_hot}]
} -result {{tone_step_worst tone_step} {m2_margin_v follower_margin_pct gain_vs_ac_db} {signoff sim signoff/crossings/crossings.toml tone_step --corner fs_cold,sf_hot --at tone_peak=0.2971 --at vswr=2 --at vswr_phase=0,45,90,135,180,225,270,315 --samples 0 --out build/signoff/crossings.sim.tone_step_worst -j 2}}

test run-sets-benches {each bench once, mismatch on isense_dc alone} -body {
    lmap set [lrange [crossings::run_sets] 0 end-1] {list [lindex $set 0] [lindex $set 5]}
} -result {{lna_ac {--samples 0}} {isense_dc {--samples 5}} {isense_loop {--samples 0}} {ved_step {--samples 0}} {tone_step {--samples 0}}}

# Post logs of a worst-case set at one corner: one run a phase, each printing the given figures.
proc write_worst_runs {folder corner runs} {
    foreach {phase text} $runs {
        set run [file join $folder spec tone_step ${corner}_tone_peak_0.2971_vswr_2.0_vswr_phase_$phase]
        file mkdir $run
        write_file $run/post.log $text
    }
    list tone_step_worst tone_step $folder {_tone_peak_*} {m2_margin_v follower_margin_pct}
}

test read-runs-worst-late {the lowest margins of eight phases, taken where they fall late} -body {
    set runs {}
    foreach phase {0.0 45.0 90.0 135.0 180.0 225.0 270.0 315.0} margin {0.20 0.15 0.10 0.05 0.02 -0.01 -0.04 -0.09} percent {40 35 30 25 20 15 10 5} {
        lappend runs $phase "tone_rise_mv = 50\nm2_margin_v = $margin\nfollower_margin_pct = $percent\n"
    }
    crossings::read_runs [write_worst_runs $scratch/late ff_slowpass_hot $runs] ff_slowpass_hot {}
} -result {tone_step_worst.m2_margin_v -0.09 tone_step_worst.follower_margin_pct 5 tone_step_worst.m2_margin_v_phase 315.0 tone_step_worst.follower_margin_pct_phase 315.0}

test read-runs-worst-early {the lowest margins of eight phases, taken where they fall early} -body {
    set runs {}
    foreach phase {0.0 45.0 90.0 135.0 180.0 225.0 270.0 315.0} margin {-0.09 -0.04 -0.01 0.02 0.05 0.10 0.15 0.20} percent {5 10 15 20 25 30 35 40} {
        lappend runs $phase "m2_margin_v = $margin\nfollower_margin_pct = $percent\n"
    }
    crossings::read_runs [write_worst_runs $scratch/early ff_slowpass_hot $runs] ff_slowpass_hot {}
} -result {tone_step_worst.m2_margin_v -0.09 tone_step_worst.follower_margin_pct 5 tone_step_worst.m2_margin_v_phase 0.0 tone_step_worst.follower_margin_pct_phase 0.0}

test read-runs-worst-apart {each margin names the phase where it is least, apart from the other} -body {
    set runs {}
    foreach phase {0.0 90.0 135.0 270.0} margin {0.20 0.05 0.10 0.15} percent {40 30 20 35} {
        lappend runs $phase "m2_margin_v = $margin\nfollower_margin_pct = $percent\n"
    }
    crossings::read_runs [write_worst_runs $scratch/apart fs_cold $runs] fs_cold {}
} -result {tone_step_worst.m2_margin_v 0.05 tone_step_worst.follower_margin_pct 20 tone_step_worst.m2_margin_v_phase 90.0 tone_step_worst.follower_margin_pct_phase 135.0}

test read-runs-gain-check {the gain check keeps its largest magnitude with its sign, in either order} -body {
    set set [list tone_step_worst tone_step $scratch/gains {_tone_peak_*} {gain_vs_ac_db}]
    write_worst_runs $scratch/gains sf_hot {0.0 "gain_vs_ac_db = 0.030\n" 45.0 "gain_vs_ac_db = -0.120\n" 90.0 "gain_vs_ac_db = 0.050\n"}
    write_worst_runs $scratch/gains fs_hot {0.0 "gain_vs_ac_db = -0.030\n" 45.0 "gain_vs_ac_db = 0.120\n" 90.0 "gain_vs_ac_db = -0.050\n"}
    list [crossings::read_runs $set sf_hot {}] [crossings::read_runs $set fs_hot {}]
} -result {{tone_step_worst.gain_vs_ac_db -0.12} {tone_step_worst.gain_vs_ac_db 0.12}}

test read-runs-other-corner {runs of another corner are not read} -body {
    set set [write_worst_runs $scratch/corners fs_hot {0.0 "m2_margin_v = 0.1\nfollower_margin_pct = 30\n"}]
    write_worst_runs $scratch/corners fs_cold {0.0 "m2_margin_v = -0.3\nfollower_margin_pct = 1\n"}
    crossings::read_runs $set fs_hot {}
} -result {tone_step_worst.m2_margin_v 0.1 tone_step_worst.follower_margin_pct 30 tone_step_worst.m2_margin_v_phase 0.0 tone_step_worst.follower_margin_pct_phase 0.0}

test read-runs-none {a corner without runs reads no run} -body {
    crossings::read_runs [list tone_step_worst tone_step $scratch/nowhere {_tone_peak_*} {m2_margin_v}] fs_hot {}
} -result {tone_step_worst.run {no run}}

test read-runs-missing-figure {a run that left out a kept figure fails the corner} -body {
    set set [write_worst_runs $scratch/partial sf_cold {0.0 "m2_margin_v = 0.1\nfollower_margin_pct = 30\n" 45.0 "m2_margin_v = 0.1\n"}]
    crossings::read_runs $set sf_cold {}
} -result {tone_step_worst.run failed}

test read-runs-garbled {a run whose log is garbled fails the corner} -body {
    set set [write_worst_runs $scratch/garbled sf_cold {0.0 "m2_margin_v = 0.1\nfollower_margin_pct: not measured: no table\n"}]
    crossings::read_runs $set sf_cold {}
} -result {tone_step_worst.run failed}

test read-runs-every-figure {a set with no figure list keeps every figure, the worst of each sample by its row} -body {
    set folder $scratch/samples
    foreach run {sf_hot sf_hot_sample_1 sf_hot_sample_2} error {0.02 0.30 0.05} {
        file mkdir $folder/spec/isense_dc/$run
        write_file $folder/spec/isense_dc/$run/post.log "lin_err_pct = $error\n"
    }
    crossings::read_runs [list isense_dc isense_dc $folder {{} _sample_*} {}] sf_hot {isense_dc.lin_err_pct {{} 2}}
} -result {isense_dc.lin_err_pct 0.3}

# TABLE

# The table of one crossing, fs_hot, with the worst case at two phases (the margins least at 135 deg)
# and, when given, tone_step's nominal figures, written in a folder of its own; as {failures lines}.
proc fs_hot_table {folder limits nominal} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    if {$nominal ne ""} {
        file mkdir build/signoff/crossings.sim.tone_step/spec/tone_step/fs_hot
        write_file build/signoff/crossings.sim.tone_step/spec/tone_step/fs_hot/post.log $nominal
    }
    write_worst_runs build/signoff/crossings.sim.tone_step_worst fs_hot \
        {0.0 "m2_margin_v = 0.0500\nfollower_margin_pct = 12.0\ngain_vs_ac_db = -0.02\n" 135.0 "m2_margin_v = -0.0400\nfollower_margin_pct = 0.8\ngain_vs_ac_db = -0.01\n"}
    set failures [crossings::write_table table.md {} $limits {{fs_hot fs 1.2 125 typical}}]
    set channel [open table.md]
    set lines [split [read $channel] "\n"]
    close $channel
    cd $here
    list $failures $lines
}

test table-worst-case {the worst case's margins stand beside the nominal run's settling, missing benches count} -body {
    lassign [fs_hot_table $scratch/table {} "settle_vcs_mv = 0.210\nsettle_ved_mv = 0.045\nm2_margin_v = 0.1200\n"] failures lines
    list $failures [lsearch -all -inline -glob $lines {| tone_step*}] [lsearch -inline -glob $lines {| lna_ac.run*}]
} -result {4 {{| tone_step.settle_vcs_mv | 0.210 |} {| tone_step.settle_ved_mv | 0.045 |} {| tone_step.m2_margin_v | 0.1200 |} {| tone_step_worst.m2_margin_v | -0.04 |} {| tone_step_worst.follower_margin_pct | 0.8 |} {| tone_step_worst.gain_vs_ac_db | -0.02 |} {| tone_step_worst.m2_margin_v_phase | 135.0 |} {| tone_step_worst.follower_margin_pct_phase | 135.0 |}} {| lna_ac.run | no run |}}

test table-worst-case-miss {a worst-case margin under the row that judges it is marked and counted} -body {
    lassign [fs_hot_table $scratch/table_miss [crossings::all_limits [list $limits_text $own_text]] ""] failures lines
    # five benches without a run, and the margin below zero
    list $failures [lsearch -inline -glob $lines {| tone_step_worst.m2_margin_v |*}] [lsearch -inline -glob $lines {| tone_step_worst.gain_vs_ac_db |*}]
} -result {6 {| tone_step_worst.m2_margin_v | -0.04 **(miss)** |} {| tone_step_worst.gain_vs_ac_db | -0.02 |}}

file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
