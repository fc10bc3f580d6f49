namespace eval sakit::ngspice {
    # wall time of every ngspice run of this process, in seconds
    variable seconds 0.0
}

# A run folder of its own in the run's scratch, with the kit's start-up file
proc sakit::ngspice::folder {kit scratch prefix} {
    set init [file join [dict get $kit path] libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        sakit::fail "kit = [dict get $kit name]: has no ngspice start-up file in libs.tech/ngspice"
    }
    set folder [sakit::output::scratch $scratch $prefix]
    file copy -force $init $folder
    return $folder
}

# Run NAME.sp in FOLDER on one thread and return what ngspice printed.
# The kit's start-up file loads its models from $PDK_ROOT/$PDK, and PDK
# names another kit on some machines, so it is set here for every run.
proc sakit::ngspice::run {kit folder name text} {
    variable seconds
    if {[auto_execok ngspice] eq ""} {
        sakit::fail "tool = ngspice: not found on PATH"
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set start [clock milliseconds]
    set status [catch {
        exec -ignorestderr env PDK=[dict get $kit name] OMP_NUM_THREADS=1 \
            sh -c {cd "$1" && exec ngspice -b "$2.sp" >"$2.out" 2>&1 </dev/null} sh $folder $name
    }]
    set seconds [expr {$seconds + ([clock milliseconds] - $start) / 1000.0}]
    set output ""
    set log [file join $folder $name.out]
    if {[file readable $log]} {
        set channel [open $log]
        set output [read $channel]
        close $channel
    }
    if {$status} {
        sakit::fail "deck = $deck: ngspice stopped with an error (see $log)"
    }
    return $output
}

# Value of 'NAME = number' as ngspice prints it; a missing line fails
proc sakit::ngspice::value {output name deck} {
    set pattern "^[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S+)"
    if {![regexp -line $pattern $output -> value] || ![string is double -strict $value]} {
        sakit::fail "deck = $deck: ngspice printed no $name"
    }
    return $value
}
