namespace eval runs {}

# FILES

proc runs::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc runs::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ONE FOLDER A RUN

# Runs the deck run.sp in each folder, a few at once, and returns each folder's exit status as
# ngspice's shell printed it (empty when the shell printed none).
proc runs::run_decks {folders jobs} {
    variable queue $folders
    variable running 0
    variable status [dict create]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set script {cd "$1" && ngspice -b run.sp > run.log 2>&1; echo $?}
            set channel [open |[list sh -c $script sh $folder] r]
            fconfigure $channel -blocking 0
            dict set status $folder ""
            fileevent $channel readable [list runs::collect $channel $folder]
            incr running
        }
        vwait runs::running
    }
    dict map {folder code} $status {string trim $code}
}

proc runs::collect {channel folder} {
    variable running
    variable status
    dict append status $folder [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr running -1
    }
}
