package require tcltest
namespace import ::tcltest::test
tcltest::configure -tmpdir [exec mktemp -d]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench crossings.tcl]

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

test worse-min-both-orders {against a minimum the lower sample is kept, in either order} -body {
    list [crossings::worse 16.5 15.2 {15 {}}] [crossings::worse 15.2 16.5 {15 {}}]
} -result {15.2 15.2}

test worse-max-both-orders {against a maximum the higher sample is kept, in either order} -body {
    list [crossings::worse 0.02 0.3 {{} 2}] [crossings::worse 0.3 0.02 {{} 2}]
} -result {0.3 0.3}

test worse-first {the first sample is kept as it is} -body {
    crossings::worse "" 0.7 {{} 2}
} -result 0.7

test misses-bounds {a figure below a minimum or above a maximum misses} -body {
    list [crossings::misses 14.9 {15 {}}] [crossings::misses 15.1 {15 {}}] [crossings::misses 2.1 {{} 2}] [crossings::misses 1.9 {{} 2}]
} -result {1 0 1 0}

file delete -force [tcltest::temporaryDirectory]
tcltest::cleanupTests
