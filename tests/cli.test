# tests/cli.test: bin/lunt's usage, refusals and the report of a defect
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-cli-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set f [open $path rb]
    try { return [read $f] } finally { close $f }
}

# Runs a bin/lunt (ours unless BIN is given); returns {exit-status stdout stderr}.
proc run_lunt {arguments {bin ""}} {
    global root tmp
    if {$bin eq ""} { set bin [file join $root bin lunt] }
    set err [file join $tmp stderr.txt]
    set status [catch {exec tclsh $bin {*}$arguments 2> $err} out options]
    regsub {\n?child process exited abnormally$} $out {} out
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $out [string trim [slurp $err]]]
}

test cli-no-command {bin/lunt with no command exits 1 with the usage on stderr and nothing on stdout} -body {
    lassign [run_lunt {}] status out err
    list $status $out [string match "usage: lunt COMMAND ARGUMENTS*lunt tables*" $err]
} -result {1 {} 1}

test cli-help {bin/lunt help prints the usage on stdout and exits 0} -body {
    lassign [run_lunt help] status out err
    list $status [string match "usage: lunt COMMAND ARGUMENTS*" $out] $err
} -result {0 1 {}}

test cli-help-extra {bin/lunt help with an argument is refused} -body {
    lassign [run_lunt {help tables}] status out err
    list $status $out [lindex [split $err \n] 0]
} -result {1 {} {lunt: help takes no arguments}}

test cli-unknown {an unknown command is refused with the usage} -body {
    lassign [run_lunt frobnicate] status out err
    list $status $out [lindex [split $err \n] 0]
} -result {1 {} {lunt: unknown command 'frobnicate'}}

test cli-extra-arguments {extra arguments are refused by each command, one line and exit 1} -body {
    set got {}
    foreach arguments {{datasheet a b} {tables -j 2 a b} {schematic onlyone}} {
        lassign [run_lunt $arguments] status out err
        lappend got $status [llength [split $err \n]] [string match "lunt *: usage: lunt *" $err]
    }
    set got
} -result {1 1 1 1 1 1 1 1 1}

test cli-tables-outdir-file {a file given as the tables' folder is one plain line, not a stack trace} -body {
    set file [file join $tmp plain-file]
    close [open $file w]
    lassign [run_lunt [list tables -j 1 $file]] status out err
    list $status $out [llength [split $err \n]] [string match "lunt tables: *plain-file: cannot be prepared for the tables: *" $err]
} -result {1 {} 1 1}

# A copy of bin/ and lunt/ with a deliberate test bug: lunt datasheet fails with a plain Tcl error, as a defect would.
test cli-defect {a defect of Lunt is reported as one, with its stack trace} -body {
    set copy [file join $tmp copy]
    file mkdir $copy
    file copy [file join $root bin] [file join $root lunt] $copy
    set source [file join $copy lunt datasheet.tcl]
    set text [slurp $source]
    set planted [string map [list "proc lunt::datasheet::datasheet_command \{args\} \{" "proc lunt::datasheet::datasheet_command \{args\} \{\n    error \"deliberate test bug\""] $text]
    if {$planted eq $text} { error "the bug was not planted" }
    set f [open $source w]; puts -nonewline $f $planted; close $f
    lassign [run_lunt {datasheet any.yaml} [file join $copy bin lunt]] status out err
    list $status $out [lindex [split $err \n] 0] [string match "*while executing*" $err]
} -result {1 {} {lunt datasheet: internal error, a defect of Lunt: deliberate test bug} 1}

test cli-refusal-no-trace {a refusal carries no stack trace} -body {
    lassign [run_lunt [list datasheet [file join $tmp absent.yaml]]] status out err
    list $status [string match "*while executing*" $err] [llength [split $err \n]]
} -result {1 0 1}

file delete -force $tmp
cleanupTests
