# lunt/run.tcl: bounded ngspice runs, each in a run folder of its own
#
# Every run is bounded three ways. ngspice's own iteration limits (itl1, itl2 and itl4 at their defaults of 100,
# 50 and 10, raised by no deck) bound an operating point, a DC sweep and each time point. A transient is bounded
# by a count: each deck puts 'stop after N' before its tran, and a run that reaches N is stopped by ngspice and
# refused here. ngspice 45 reads itl5 and ignores it, so no option does this. The hang guard below stops a run
# that neither bound ends, such as a simulator that never returns.
package require Tcl 8.6
package provide lunt::run 0.1

namespace eval lunt::run {
    variable kit ihp-sg13g2

    # Hang guard of one ngspice run, in seconds. The longest normal run, a bench deck at one corner, takes about
    # a minute and a table deck about a second.
    variable guard_seconds 1800

    # The runs of one call of folders.
    variable state
}

proc lunt::run::fail {message} {
    return -code error -errorcode {LUNT RUN} $message
}

# The kit's .spiceinit, with PDK set for the children and PDK_ROOT defaulting to /opt/pdk.
proc lunt::run::prepare {} {
    variable kit
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }
    set env(PDK) $kit
    foreach tool {ngspice timeout} {
        if {![on_path $tool]} { fail "$tool is not on PATH" }
    }
    set spiceinit [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} { fail "the kit's .spiceinit is missing: $spiceinit (PDK_ROOT=$env(PDK_ROOT))" }
    return $spiceinit
}

# Whether PROGRAM is an executable file on PATH now (auto_execok keeps an old answer).
proc lunt::run::on_path {program} {
    foreach dir [split $::env(PATH) :] {
        if {$dir eq ""} { set dir . }
        set path [file join $dir $program]
        if {[file isfile $path] && [file executable $path]} { return 1 }
    }
    return 0
}

# The command line of one ngspice run under the hang guard.
proc lunt::run::command {args} {
    variable guard_seconds
    return [list timeout --kill-after=10 $guard_seconds ngspice {*}$args]
}

# The ngspice version as `ngspice -v` names it, such as ngspice-45.
proc lunt::run::version {} {
    variable guard_seconds
    prepare
    if {[catch {exec {*}[command -v] 2>@1} out options]} {
        fail "ngspice -v: [reason $options $out]"
    }
    if {![regexp {\m(ngspice-[0-9][0-9A-Za-z.+-]*)} $out - version]} { fail "ngspice -v names no version: $out" }
    return $version
}

# Why a run failed, from the options of its close or exec.
proc lunt::run::reason {options message} {
    variable guard_seconds
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            set status [lindex $code 2]
            if {$status == 124 || $status == 137} { return "stopped by the hang guard after $guard_seconds s" }
            return "ngspice exited with status $status"
        }
        CHILDKILLED { return "ngspice was killed by [lindex $code 2]" }
    }
    return "ngspice failed: $message"
}

# The verdict of a run whose output has ended: "" when it ended well, else the reason.
proc lunt::run::verdict {chan output} {
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message options]} { return [reason $options $message] }
    if {[regexp -line {^(.*condition met: stop +after.*|.*simulation interrupted.*)$} $output - line]} {
        return "stopped by its step count ([string trim $line])"
    }
    return ""
}

# Runs the prepared run folders DIRS (a dict name => folder holding deck.sp and .spiceinit), at most JOBS at once,
# one ngspice process each. ENDED, a command prefix, is called with the name, the verdict and the output of each
# run as it ends; when it returns 0, no further run starts. Returns a dict: started, peak (runs at once).
proc lunt::run::folders {dirs jobs ended} {
    variable state
    if {![string is integer -strict $jobs] || $jobs < 1} { fail "jobs must be a whole number, 1 or more: '$jobs'" }
    prepare
    array unset state
    set state(running) 0
    set state(go) 1
    set queue [dict keys $dirs]
    set started 0
    set peak 0
    while {$state(running) > 0 || ([llength $queue] && $state(go))} {
        while {$state(running) < $jobs && [llength $queue] && $state(go)} {
            set queue [lassign $queue name]
            set here [pwd]
            cd [dict get $dirs $name]
            set failed [catch {open |[list {*}[command -b deck.sp] 2>@1] rb} chan]
            cd $here
            if {$failed} {
                set state(go) [{*}$ended $name "ngspice did not start: $chan" ""]
                continue
            }
            fconfigure $chan -blocking 0
            set state(out,$chan) ""
            fileevent $chan readable [list lunt::run::Collect $chan $name $ended]
            incr state(running)
            incr started
            set peak [expr {max($peak, $state(running))}]
        }
        if {$state(running) > 0} { vwait lunt::run::state(event) }
    }
    if {[info exists state(error)]} { error "a run's ending could not be handled: $state(error)" }
    return [dict create started $started peak $peak]
}

proc lunt::run::Collect {chan name ended} {
    variable state
    append state(out,$chan) [read $chan]
    if {![eof $chan]} return
    set output $state(out,$chan)
    unset state(out,$chan)
    set verdict [verdict $chan $output]
    incr state(running) -1
    if {[catch {{*}$ended $name $verdict $output} go]} {
        set state(error) $go
        set go 0
    }
    if {!$go} { set state(go) 0 }
    set state(event) 1
}
