# lunt/datasheet.tcl: the CACE datasheet reader and its comparison with a locked limits file
#
# tcllib yaml 0.4.2 accepts a key written twice and a misindented limit without an error (review finding L4), so a
# strict pass over the lines runs first and refuses both with the line. It accepts a small subset of YAML (block
# mappings indented 2 spaces a level, one-line flow sequences, block sequences of scalars, whole-line comments).
# tcllib yaml then parses the text, and its keys must equal those the strict pass read. The schema comes last.
# Every refusal reads FILE:LINE: FIELD: reason.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] paths.tcl]
source [file join [file dirname [file normalize [info script]]] number.tcl]
package require yaml
package require sha256
package provide lunt::datasheet 0.1

namespace eval lunt::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The one kit Lunt sizes for.
    variable pdk ihp-sg13g2
    # Units a parameter may have.
    variable units {dB dBc Hz kHz MHz nV/rtHz uV mV V uA mA ns us deg um2}
    # Keys allowed at each level. A key outside these lists is refused: a misindented key lands where it is unknown.
    variable top_keys {name description PDK cace_format commit authorship paths dependencies pins default_conditions parameters}
    variable required_top {name description PDK cace_format paths pins default_conditions parameters}
    variable pin_keys {description direction type Vmin Vmax Imin Imax}
    variable directions {input output inout}
    variable pin_types {digital signal power ground}
    variable condition_keys {display description unit typical minimum maximum enumerate step stepsize}
    variable parameter_keys {display description figure note unit spec tool conditions variables plot}
    variable spec_keys {display description unit minimum typical maximum}
    variable limit_keys {value fail calculation limit}
    # Condition keys that hold a number.
    variable condition_numbers {typical minimum maximum stepsize}
    # Settings of each tool, as CACE 5 names them.
    variable tool_keys {
        ngspice {template format suffix variables collate script script_variables}
    }
    # Tools Lunt knows, with what each needs: ngspice names its results in variables; magic_area gives these.
    variable area_results {area width height}
    # The python that reads TOML (python 3.11 or later has tomllib).
    variable python [expr {[info exists ::env(LUNT_PYTHON)] ? $::env(LUNT_PYTHON) : "/usr/bin/python3"}]
}

# Throws an error that bin/lunt reports as it is, with exit 1.
proc lunt::datasheet::fail {message} {
    return -code error -errorcode {LUNT DATASHEET} $message
}

# A path as the messages give it (lunt/paths.tcl).
interp alias {} lunt::datasheet::shown {} lunt::shown

# A refusal: FILE:LINE: FIELD: reason. LINE and FIELD are left out when empty.
proc lunt::datasheet::refuse {file line field reason} {
    set where [shown $file]
    if {$line ne ""} { append where :$line }
    if {$field ne ""} { append where ": $field" }
    fail "$where: $reason"
}

# A field path as messages give it: keys joined with dots.
proc lunt::datasheet::field {path} {
    if {![llength $path]} { return "(top level)" }
    return [join $path .]
}

# The SHA-256 of a file's bytes, in hex. Every output Lunt makes from a datasheet carries it.
proc lunt::datasheet::sha256 {file} {
    readable $file

    # sha2's -file option reads in the background and hangs on a read error, so the bytes are read here.
    if {[catch {
        set f [open $file rb]
        try { set bytes [read $f] } finally { close $f }
    } message]} {
        refuse $file "" "" "cannot be read: $message"
    }
    return [sha2::sha256 -hex -- $bytes]
}

# Refuses a path that is no readable file, saying what it is.
proc lunt::datasheet::readable {file} {
    if {[file isdirectory $file]} { refuse $file "" "" "a directory, not a file" }
    if {![file exists $file]} { refuse $file "" "" "no such file" }
    if {![file isfile $file]} { refuse $file "" "" "not a regular file" }
    if {![file readable $file]} { refuse $file "" "" "not readable" }
}

# ---- 1. The strict pass ----------------------------------------------------------------------------------------

# Reads one scalar (plain or quoted) of a flow sequence item or a value. Returns {text rest}.
# A quoted scalar must close on its line. A plain scalar runs to the end (or, in a flow sequence, to , or ]).
proc lunt::datasheet::scalar {s file line field inflow} {
    set q [string index $s 0]
    if {$q eq "\"" || $q eq "'"} {
        set i 1
        set n [string length $s]
        set text ""
        while {$i < $n} {
            set c [string index $s $i]
            if {$q eq "'" && $c eq "'" && [string index $s [expr {$i + 1}]] eq "'"} { append text '; incr i 2; continue }
            if {$q eq "\"" && $c eq "\\"} { append text [string range $s $i [expr {$i + 1}]]; incr i 2; continue }
            if {$c eq $q} { return [list $text [string range $s [expr {$i + 1}] end]] }
            append text $c
            incr i
        }
        refuse $file $line $field "unparsable YAML: a quoted string is not closed on its line"
    }
    if {$inflow} {
        regexp {^([^,\]\[{}]*)(.*)$} $s - text rest
        return [list [string trimright $text] $rest]
    }
    return [list $s ""]
}

# Refuses a comment on the line of a key or a value. tcllib yaml 0.4.2 keeps ' #c' in a plain value in the middle
# of a file, and hangs on a comment in a file's last line when no newline ends it.
proc lunt::datasheet::no_comment {file line field} {
    refuse $file $line $field "a comment after a key or a value is not accepted; write it on a line of its own"
}

# Checks the text after a scalar or a flow sequence: only blanks may follow.
proc lunt::datasheet::trailing {rest file line field} {
    set rest [string trimleft $rest " "]
    if {[string index $rest 0] eq "#"} { no_comment $file $line $field }
    if {$rest ne ""} {
        refuse $file $line $field "unparsable YAML: text after the value: '$rest'"
    }
}

# Checks a value (the text after "key: " or "- "). Returns "" for an empty value (a block opens below),
# else "scalar" or "sequence".
proc lunt::datasheet::check_value {value file line field} {
    set value [string trimleft $value " "]
    if {$value eq ""} { return "" }
    if {[string index $value 0] eq "#"} { no_comment $file $line $field }
    set c [string index $value 0]
    if {$c eq "\{"} { refuse $file $line $field "unparsable YAML: a flow mapping {...} is not accepted; write a block mapping" }
    if {$c in {| >}} { refuse $file $line $field "unparsable YAML: a block scalar ($c) is not accepted; write the text on one line" }
    if {$c in {& * !}} { refuse $file $line $field "unparsable YAML: anchors, aliases and tags ($c) are not accepted" }
    if {$c in {] \} , ? @ ` %}} { refuse $file $line $field "unparsable YAML: a value cannot start with '$c'" }
    if {$value eq "-" || [string match "- *" $value]} {
        refuse $file $line $field "unparsable YAML: a sequence item on the line of its key or item; write it on a line of its own"
    }
    if {$c eq "\["} {
        set rest [string range $value 1 end]
        set first 1
        while 1 {
            set rest [string trimleft $rest " "]
            if {$rest eq ""} { refuse $file $line $field "unparsable YAML: a flow sequence \[...\] is not closed on its line" }
            if {[string index $rest 0] eq "\]"} {
                if {!$first} { refuse $file $line $field "unparsable YAML: an empty item before '\]'" }
                trailing [string range $rest 1 end] $file $line $field
                return sequence
            }
            set first 0
            if {[string index $rest 0] in {\[ \{}} {
                refuse $file $line $field "unparsable YAML: a nested flow collection is not accepted"
            }
            lassign [scalar $rest $file $line $field 1] item rest
            if {$item eq ""} { refuse $file $line $field "unparsable YAML: an empty item in a flow sequence" }
            if {[regexp {: |:$} $item]} { refuse $file $line $field "unparsable YAML: ': ' inside a flow sequence item" }
            set rest [string trimleft $rest " "]
            set c [string index $rest 0]
            if {$c eq ","} { set rest [string range $rest 1 end]; continue }
            if {$c eq "\]"} { trailing [string range $rest 1 end] $file $line $field; return sequence }
            refuse $file $line $field "unparsable YAML: a flow sequence \[...\] is not closed on its line"
        }
    }
    if {$c eq "\"" || $c eq "'"} {
        lassign [scalar $value $file $line $field 0] text rest
        trailing $rest $file $line $field
        return quoted
    }
    if {[string first " #" $value] >= 0} { no_comment $file $line $field }
    set plain [string trimright $value]
    if {[regexp {: |:$} $plain]} {
        refuse $file $line $field "unparsable YAML: ': ' inside a plain value; quote the value or remove the colon"
    }
    return scalar
}

# The strict pass. Returns a dict:
#   lines:    field path (a list of keys) => line number, for every key
#   mappings: field path => the keys of that mapping in order, for every block mapping (the root is {})
proc lunt::datasheet::strict {text file} {
    set lines [dict create]
    set quoted [dict create]
    set mappings [dict create {} {}]
    # Open blocks, innermost last: {indent kind path}; kind is map or seq.
    set stack [list [list 0 map {}]]
    # The key on the line before, when it had no value: {indent path line}.
    set pending {}
    set number 0
    set seen_content 0
    foreach raw [split $text \n] {
        incr number
        if {[string first \r $raw] >= 0} { refuse $file $number "" "unparsable YAML: a carriage return (CR) in the line" }
        if {[regexp {[\x00-\x08\x0b\x0c\x0e-\x1f\x7f]} $raw control]} {
            refuse $file $number "" [format "unparsable YAML: a control character (0x%02x) in the line" [scan $control %c]]
        }
        if {![regexp {^([ \t]*)(.*)$} $raw - lead body]} { continue }
        if {$body eq "" || [string index $body 0] eq "#"} {
            if {[string first \t $lead] >= 0 && $body ne ""} { refuse $file $number "" "misindented: a tab in the indentation" }
            continue
        }
        set indent [string length $lead]
        if {$body in {--- ...} || [string match "--- *" $body]} {
            if {$body eq "---" && $indent == 0 && !$seen_content} { continue }
            refuse $file $number "" "unparsable YAML: a document marker is accepted only as the first line of content"
        }
        set seen_content 1

        # What the line is: a sequence item or a key.
        if {$body eq "-" || [string match "- *" $body]} {
            set kind seq
        } else {
            set kind map
            if {[string index $body 0] in {\" '}} {
                lassign [scalar $body $file $number [field [lindex $stack end 2]] 0] key after
            } elseif {[regexp {^([^:#\s][^:]*?)\s*(:.*)?$} $body - key after]} {
                if {[string index $key 0] in {[ ] \{ \} , ? & * ! | > @ ` % -}} {
                    refuse $file $number [field [lindex $stack end 2]] "unparsable YAML: not a 'key: value' line: '$body'"
                }
            } else {
                refuse $file $number [field [lindex $stack end 2]] "unparsable YAML: not a 'key: value' line: '$body'"
            }
            if {[string index $after 0] ne ":" || ([string length $after] > 1 && [string index $after 1] ne " ")} {
                refuse $file $number [field [lindex $stack end 2]] "unparsable YAML: not a 'key: value' line: '$body'"
            }
            set value [string range $after 1 end]
        }

        # The field a refusal names: the line's key under the innermost open block, else that block.
        set here [expr {$pending ne "" ? [lindex $pending 1] : [lindex $stack end 2]}]
        if {$kind eq "map"} { lappend here $key }
        if {[string first \t $lead] >= 0} { refuse $file $number [field $here] "misindented: a tab in the indentation" }

        # Indentation: a block opened by the line before, or one of the open blocks.
        if {$pending ne ""} {
            lassign $pending pindent ppath pline
            if {$indent > $pindent} {
                if {$indent != $pindent + 2} {
                    if {$kind eq "map"} { set here [concat $ppath [list $key]] }
                    refuse $file $number [field $here] "misindented: indent $indent, a block under '[lindex $ppath end]' (line $pline, indent $pindent) is indented [expr {$pindent + 2}]"
                }
                lappend stack [list $indent $kind $ppath]
                if {$kind eq "map"} { dict set mappings $ppath {} }
            }
            set pending {}
        } elseif {$indent > [lindex $stack end 0]} {
            set top [lindex $stack end]
            refuse $file $number [field $here] "misindented: indent $indent is deeper than its block (indent [lindex $top 0]), and the line before opens no block"
        }
        set open [lmap b $stack { lindex $b 0 }]
        while {[lindex $stack end 0] > $indent} { set stack [lrange $stack 0 end-1] }
        lassign [lindex $stack end] bindent bkind bpath
        set here $bpath
        if {$kind eq "map"} { lappend here $key }
        if {$bindent != $indent} {
            refuse $file $number [field $here] "misindented: indent $indent matches no open block (open blocks are indented [join $open {, }])"
        }
        if {$bkind ne $kind} {
            if {$kind eq "seq"} {
                refuse $file $number [field $bpath] "misindented: a sequence item among the keys of a mapping"
            }
            refuse $file $number [field $bpath] "misindented: a key among the items of a sequence"
        }

        if {$kind eq "seq"} {
            set item [string range $body 2 end]
            if {[regexp {^\s*("[^"]*"|'[^']*'|[^'"#:][^:]*?)\s*:( |$)} $item]} {
                refuse $file $number [field $bpath] "unparsable YAML: a sequence of mappings is not accepted"
            }
            if {[string trim $item] eq "" || [string index [string trimleft $item] 0] eq "-"} {
                refuse $file $number [field $bpath] "unparsable YAML: an empty or nested sequence item is not accepted"
            }
            check_value $item $file $number [field $bpath]
            continue
        }

        if {[string first " #" $key] >= 0} { no_comment $file $number [field $bpath] }
        set path [concat $bpath [list $key]]
        set keys [dict get $mappings $bpath]
        if {$key in $keys} {
            refuse $file $number [field $path] "duplicate key '$key' (first at line [dict get $lines $path])"
        }
        dict set mappings $bpath [concat $keys [list $key]]
        dict set lines $path $number
        switch -- [check_value $value $file $number [field $path]] {
            "" { set pending [list $indent $path $number] }
            quoted { dict set quoted $path 1 }
        }
    }
    return [dict create lines $lines mappings $mappings quoted $quoted]
}

# ---- 2. tcllib yaml, held to the strict pass's keys -------------------------------------------------------------

proc lunt::datasheet::parse {text file index} {
    # A newline at the end: tcllib yaml 0.4.2 hangs on a last line that is a comment without one.
    if {[string index $text end] ne "\n"} { append text \n }
    if {[catch {yaml::yaml2dict $text} data]} {
        set line ""
        set at ""
        if {[regexp {line\((\d+)\)} $data - line]} {
            dict for {path number} [dict get $index lines] { if {$number == $line} { set at [field $path] } }
        }
        refuse $file $line $at "unparsable YAML: tcllib yaml: $data"
    }
    dict for {path keys} [dict get $index mappings] {
        set line [expr {[llength $path] ? [dict get $index lines $path] : 1}]
        if {[llength $path] && ![dict exists $data {*}$path]} {
            refuse $file $line [field $path] "unparsable YAML: tcllib yaml read no such key"
        }
        set node [expr {[llength $path] ? [dict get $data {*}$path] : $data}]
        if {[catch {dict keys $node} got] || $got ne $keys} {
            refuse $file $line [field $path] "unparsable YAML: tcllib yaml read the keys '$got', the lines hold '$keys'"
        }
    }
    return $data
}

# ---- 3. The schema ----------------------------------------------------------------------------------------------

# The line of a field, or of its nearest parent that has one.
proc lunt::datasheet::line_of {index path} {
    while {[llength $path]} {
        if {[dict exists $index lines $path]} { return [dict get $index lines $path] }
        set path [lrange $path 0 end-1]
    }
    return ""
}

# Refuses a key of PATH's mapping that is not in ALLOWED.
proc lunt::datasheet::known_keys {data index file path allowed what} {
    foreach key [dict keys [dict get $data {*}$path]] {
        if {$key ni $allowed} {
            set at [concat $path [list $key]]
            refuse $file [line_of $index $at] [field $at] "'$key' is not a key of $what (known: [join $allowed {, }])"
        }
    }
}

# The value at PATH, which must be present; WHAT says what it is for the message.
proc lunt::datasheet::need {data index file path what} {
    if {![dict exists $data {*}$path]} {
        refuse $file [line_of $index [lrange $path 0 end-1]] [field $path] "missing: $what"
    }
    return [dict get $data {*}$path]
}

# The value at PATH, which must be a block mapping (the strict pass recorded it as one).
proc lunt::datasheet::mapping {data index file path what} {
    need $data $index $file $path $what
    if {![dict exists $index mappings $path]} {
        refuse $file [line_of $index $path] [field $path] "not a mapping: $what"
    }
    return [dict get $data {*}$path]
}

proc lunt::datasheet::check_conditions {data index file path} {
    variable condition_keys
    variable condition_numbers
    dict for {name -} [mapping $data $index $file $path "conditions"] {
        set at [concat $path [list $name]]
        mapping $data $index $file $at "a condition"
        known_keys $data $index $file $at $condition_keys "a condition"
        set condition [dict get $data {*}$at]
        if {![llength [dict filter $condition key typical minimum maximum enumerate]]} {
            refuse $file [line_of $index $at] [field $at] "a condition needs typical, minimum, maximum or enumerate"
        }
        if {[dict exists $condition enumerate] && ![llength [dict get $condition enumerate]]} {
            refuse $file [line_of $index [concat $at enumerate]] [field [concat $at enumerate]] "an empty enumerate"
        }
        foreach key $condition_numbers {
            if {[dict exists $condition $key]} { number_at $data $index $file [concat $at [list $key]] }
        }
    }
}

# The number at PATH: a plain finite number, not text in quotes.
proc lunt::datasheet::number_at {data index file path} {
    set given [dict get $data {*}$path]
    set line [line_of $index $path]
    if {[dict exists $index quoted $path]} {
        refuse $file $line [field $path] "the value \"$given\" is quoted, so it is text, not a number; write the number without quotes"
    }
    if {[dict exists $index mappings $path]} {
        refuse $file $line [field $path] "a mapping where a number must be"
    }
    set value [lunt::number $given err]
    if {$err ne ""} { refuse $file $line [field $path] "the value is $err" }
    return [regsub {\.0$} $value {}]
}

# One parameter, one row. Returns the row: {figure result unit minimum maximum stretch conditions line}.
proc lunt::datasheet::check_parameter {data index file name} {
    variable parameter_keys
    variable spec_keys
    variable limit_keys
    variable units
    variable area_results
    set path [list parameters $name]
    mapping $data $index $file $path "a parameter"
    known_keys $data $index $file $path $parameter_keys "a parameter"
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        refuse $file [line_of $index $path] [field $path] "a parameter name has letters, digits and _ only"
    }
    set figure [need $data $index $file [concat $path figure] "the figure (bench.variable) of the row"]
    if {![regexp {^([a-z0-9_]+)\.([a-z0-9_]+)$} $figure - bench variable]} {
        refuse $file [line_of $index [concat $path figure]] [field [concat $path figure]] "figure '$figure' is not bench.variable"
    }
    set spec [mapping $data $index $file [concat $path spec] "the spec of the row"]
    if {[dict size $spec] != 1} {
        refuse $file [line_of $index [concat $path spec]] [field [concat $path spec]] "a parameter has exactly one spec entry (one row, one figure), not [dict size $spec]"
    }
    set result [lindex [dict keys $spec] 0]
    set at [concat $path spec [list $result]]
    mapping $data $index $file $at "a spec entry"
    known_keys $data $index $file $at $spec_keys "a spec entry"
    set entry [dict get $data {*}$at]

    # Unit: the spec entry's, else the parameter's; the two agree when both are given.
    if {[dict exists $entry unit]} {
        set unit [dict get $entry unit]
        set unitpath [concat $at unit]
        if {[dict exists $data {*}$path unit] && [dict get $data {*}$path unit] ne $unit} {
            refuse $file [line_of $index $unitpath] [field $unitpath] "unit '$unit' differs from the parameter's unit '[dict get $data {*}$path unit]'"
        }
    } elseif {[dict exists $data {*}$path unit]} {
        set unit [dict get $data {*}$path unit]
        set unitpath [concat $path unit]
    } else {
        refuse $file [line_of $index $at] [field [concat $at unit]] "missing: the unit of the row"
    }
    if {$unit ni $units} {
        refuse $file [line_of $index $unitpath] [field $unitpath] "unknown unit '$unit' (known: [join $units {, }])"
    }

    # Limits: minimum and maximum with a number. "any" or typical alone is no limit.
    set limits {minimum "" maximum ""}
    set fails {}
    foreach which {minimum typical maximum} {
        if {![dict exists $entry $which]} continue
        set lpath [concat $at [list $which]]
        mapping $data $index $file $lpath "a limit (value, fail)"
        known_keys $data $index $file $lpath $limit_keys "a limit"
        set limit [dict get $entry $which]
        set value [need $data $index $file [concat $lpath value] "the value of the limit"]
        if {$value eq "any" && ![dict exists $index quoted [concat $lpath value]]} continue
        set value [number_at $data $index $file [concat $lpath value]]
        if {$which eq "typical"} continue
        if {![dict exists $limit fail]} {
            refuse $file [line_of $index $lpath] [field [concat $lpath fail]] "missing: fail: true (binding) or fail: false (stretch)"
        }
        set f [dict get $limit fail]
        if {$f ni {0 1}} {
            refuse $file [line_of $index [concat $lpath fail]] [field [concat $lpath fail]] "fail is true or false, not '$f'"
        }
        dict set limits $which $value
        lappend fails $which $f
    }
    if {[dict get $limits minimum] eq "" && [dict get $limits maximum] eq ""} {
        refuse $file [line_of $index $at] [field $at] "no limit: the row has no minimum and no maximum with a number"
    }
    if {[dict get $limits minimum] ne "" && [dict get $limits maximum] ne ""
        && [dict get $limits minimum] > [dict get $limits maximum]} {
        refuse $file [line_of $index [concat $at minimum value]] [field [concat $at minimum value]] "minimum [dict get $limits minimum] is above maximum [dict get $limits maximum]"
    }
    set values [lsort -unique [dict values $fails]]
    if {[llength $values] != 1} {
        refuse $file [line_of $index $at] [field $at] "fail is true on one limit and false on the other; a row is binding or stretch"
    }
    set stretch [expr {$values == 0}]

    # Tool: ngspice (a template .sch whose variables name the result) or magic_area.
    set tool [need $data $index $file [concat $path tool] "the tool that measures the row"]
    set tpath [concat $path tool]
    if {[dict exists $index mappings $tpath]} {
        if {[dict size $tool] != 1} {
            refuse $file [line_of $index $tpath] [field $tpath] "a parameter has exactly one tool"
        }
        set toolname [lindex [dict keys $tool] 0]
        set settings [dict get $tool $toolname]
    } else {
        set toolname $tool
        set settings {}
    }
    set tpath [concat $tpath [list $toolname]]
    variable tool_keys
    if {[dict exists $tool_keys $toolname] && [dict exists $index mappings $tpath]} {
        known_keys $data $index $file $tpath [dict get $tool_keys $toolname] "the $toolname tool's settings"
    }
    switch -- $toolname {
        ngspice {
            set template [need $data $index $file [concat $tpath template] "the ngspice template"]
            if {![string match *.sch $template]} {
                refuse $file [line_of $index [concat $tpath template]] [field [concat $tpath template]] "CACE takes an xschem .sch as ngspice template, not '$template' (review finding O5)"
            }
            set variables [need $data $index $file [concat $tpath variables] "the ngspice result columns"]
            if {$result ni $variables} {
                refuse $file [line_of $index [concat $tpath variables]] [field [concat $tpath variables]] "the result '$result' is not one of the variables '$variables'"
            }
            if {"$bench.$variable" ne "[file rootname $template].$result"} {
                refuse $file [line_of $index [concat $path figure]] [field [concat $path figure]] "figure '$figure' is not the template's bench and the result: [file rootname $template].$result"
            }
        }
        magic_area {
            if {$result ni $area_results} {
                refuse $file [line_of $index $at] [field $at] "magic_area gives [join $area_results {, }], not '$result'"
            }
        }
        default {
            refuse $file [line_of $index $tpath] [field $tpath] "tool '$toolname' is not one Lunt knows (ngspice, magic_area)"
        }
    }

    set conditions {}
    if {[dict exists $data {*}$path conditions]} {
        check_conditions $data $index $file [concat $path conditions]
        set conditions [dict get $data {*}$path conditions]
    }
    return [dict create figure $figure result $result unit $unit \
        minimum [dict get $limits minimum] maximum [dict get $limits maximum] stretch $stretch \
        conditions $conditions line [line_of $index $path]]
}

# Reads and checks a datasheet. Returns a dict:
#   file, sha256, name, pdk, cace_format,
#   pins:       name => {direction type} in the file's order,
#   corners:    the corner names of default_conditions,
#   conditions: default_conditions as read,
#   rows:       parameter name => {figure result unit minimum maximum stretch conditions line} in the file's order;
#               minimum or maximum is "" where the row has none, stretch is 1 or 0.
proc lunt::datasheet::read_datasheet {file} {
    variable pdk
    variable top_keys
    variable required_top
    variable pin_keys
    variable directions
    variable pin_types
    set hash [sha256 $file]
    if {[catch {
        set f [open $file r]
        fconfigure $f -encoding utf-8 -translation lf
        try { set text [read $f] } finally { close $f }
    } message]} {
        refuse $file "" "" "cannot be read: $message"
    }
    set index [strict $text $file]
    set data [parse $text $file $index]

    known_keys $data $index $file {} $top_keys "a CACE datasheet"
    foreach key $required_top { need $data $index $file [list $key] "the key $key of a CACE datasheet" }
    set kit [dict get $data PDK]
    if {$kit ne $pdk} {
        refuse $file [line_of $index PDK] PDK "the kit is '$kit'; Lunt sizes for $pdk only"
    }
    set format [dict get $data cace_format]
    if {![regexp {^5\.[0-9]+$} $format]} {
        refuse $file [line_of $index cace_format] cace_format "cace_format is '$format'; Lunt reads cace_format 5.x"
    }
    mapping $data $index $file paths "the paths"

    set pins {}
    dict for {name -} [mapping $data $index $file pins "the pins"] {
        set at [list pins $name]
        mapping $data $index $file $at "a pin"
        known_keys $data $index $file $at $pin_keys "a pin"
        set direction [need $data $index $file [concat $at direction] "the pin's direction"]
        if {$direction ni $directions} {
            refuse $file [line_of $index [concat $at direction]] [field [concat $at direction]] "direction '$direction' is not one of [join $directions {, }]"
        }
        set type [need $data $index $file [concat $at type] "the pin's type"]
        if {$type ni $pin_types} {
            refuse $file [line_of $index [concat $at type]] [field [concat $at type]] "type '$type' is not one of [join $pin_types {, }]"
        }
        dict set pins $name [dict create direction $direction type $type]
    }

    check_conditions $data $index $file default_conditions
    set corners [need $data $index $file {default_conditions corner enumerate} "the corners, one condition corner listing their names (review finding O5)"]

    set rows {}
    set figures {}
    set parameters [mapping $data $index $file parameters "the parameters"]
    if {![dict size $parameters]} { refuse $file [line_of $index parameters] parameters "no parameters" }
    dict for {name -} $parameters {
        set row [check_parameter $data $index $file $name]
        set figure [dict get $row figure]
        if {[dict exists $figures $figure]} {
            set at [list parameters $name figure]
            refuse $file [line_of $index $at] [field $at] "figure '$figure' is also the figure of [dict get $figures $figure]"
        }
        dict set figures $figure $name
        dict set rows $name $row
    }
    return [dict create file $file sha256 $hash name [dict get $data name] pdk $kit cace_format $format \
        pins $pins corners $corners conditions [dict get $data default_conditions] rows $rows]
}

# The rows as `lunt datasheet` prints them: name, minimum, maximum, unit, stretch or binding; "-" for no limit.
proc lunt::datasheet::row_lines {sheet} {
    set lines {}
    dict for {name row} [dict get $sheet rows] {
        set min [dict get $row minimum]
        set max [dict get $row maximum]
        lappend lines [format "%-18s %8s %8s %-8s %s" $name [expr {$min eq "" ? "-" : $min}] \
            [expr {$max eq "" ? "-" : $max}] [dict get $row unit] [expr {[dict get $row stretch] ? "stretch" : "binding"}]]
    }
    return $lines
}

# lunt datasheet FILE: the SHA-256 line, then one line a row.
proc lunt::datasheet::datasheet_command {args} {
    set usage "usage: lunt datasheet FILE ?--limits LIMITS.toml?"
    if {[llength $args] == 3 && [lindex $args 1] eq "--limits"} {
        set limits [lindex $args 2]
    } elseif {[llength $args] != 1} {
        fail $usage
    }
    set file [lindex $args 0]
    if {[string match -* $file]} { fail $usage }
    set sheet [read_datasheet $file]

    # The whole output is made before any of it is printed.
    set lines [list "sha256 [dict get $sheet sha256] [shown $file]" {*}[row_lines $sheet]]
    if {[info exists limits]} {
        set diffs [compare $sheet [limits_rows $limits]]
        if {[llength $diffs]} {
            fail "[shown $file]: [llength $diffs] difference[expr {[llength $diffs] > 1 ? "s" : ""}] from the limits file [shown $limits]: [join $diffs {; }]"
        }
        lappend lines "equal to the limits file [shown $limits]: [dict size [dict get $sheet rows]] rows, [llength [dict get $sheet corners]] corners"
    }
    puts [join $lines \n]
}

# ---- The limits file ------------------------------------------------------------------------------------------

# Reads signoff's limits file (TOML) through python3's tomllib. Returns a dict:
#   corners: the [[corner]] names in order,
#   conditions: name => {process vdd temp res cap and each of its params},
#   rows:    name => {figure minimum maximum unit stretch at samples}; minimum, maximum and samples are ""
#            where the row has none; at is a dict (condition => value).
proc lunt::datasheet::limits_rows {file} {
    variable python
    readable $file
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as f:
    d = tomllib.load(f)
def text(v):
    return "-" if v is None else repr(v) if isinstance(v, float) else str(v)
for c in d.get("corner", []):
    params = ",".join(k + "=" + text(v) for k, v in c.get("params", {}).items()) or "-"
    print("\t".join(["corner", c["name"], str(c.get("process", "-")), text(c.get("vdd")), text(c.get("temp")),
                     str(c.get("res", "typ")), str(c.get("cap", "typ")), params]))
for s in d.get("spec", []):
    at = ",".join(k + "=" + text(v) for k, v in s.get("at", {}).items()) or "-"
    print("\t".join(["row", s["name"], s.get("figure", "-"), text(s.get("min")), text(s.get("max")),
                     s.get("unit", "-"), "1" if s.get("stretch", False) else "0", at, text(s.get("samples"))]))
print("end")
}
    if {[catch {exec $python -c $script $file 2>@1} out]} {
        refuse $file "" "" "python3's tomllib could not read it ($python): $out"
    }
    set corners {}
    set conditions {}
    set rows {}
    set ended 0
    foreach line [split $out \n] {
        set fields [split $line \t]
        switch -- [lindex $fields 0] {
            corner {
                if {[llength $fields] != 8} { refuse $file "" "" "unparsed line from tomllib: '$line'" }
                lassign $fields - name process vdd temp res cap params
                if {[dict exists $conditions $name]} { refuse $file "" corner.$name "a corner named twice" }
                set corner [dict create process $process res $res cap $cap]
                foreach key {vdd temp} {
                    set value [lunt::number [set $key] err]
                    if {$err ne ""} { refuse $file "" corner.$name.$key "the value is $err" }
                    dict set corner $key $value
                }
                if {$params ne "-"} {
                    foreach pair [split $params ,] {
                        lassign [split $pair =] key text
                        set value [lunt::number $text err]
                        if {$err ne ""} { refuse $file "" corner.$name.params.$key "the value is $err" }
                        dict set corner $key $value
                    }
                }
                lappend corners $name
                dict set conditions $name $corner
            }
            row {
                if {[llength $fields] != 9} { refuse $file "" "" "unparsed line from tomllib: '$line'" }
                lassign $fields - name figure min max unit stretch at samples
                set atdict {}
                if {$at ne "-"} {
                    foreach pair [split $at ,] { dict set atdict {*}[split $pair =] }
                }
                if {[dict exists $rows $name]} { refuse $file "" spec.$name "a row named twice" }
                foreach which {min max} {
                    if {[set $which] eq "-"} continue
                    lunt::number [set $which] err
                    if {$err ne ""} { refuse $file "" spec.$name.$which "the limit is $err" }
                }
                dict set rows $name [dict create figure $figure \
                    minimum [expr {$min eq "-" ? "" : $min}] maximum [expr {$max eq "-" ? "" : $max}] \
                    unit $unit stretch $stretch at $atdict samples [expr {$samples eq "-" ? "" : $samples}]]
            }
            end { set ended 1 }
            default { refuse $file "" "" "unparsed line from tomllib: '$line'" }
        }
    }
    if {!$ended} { refuse $file "" "" "tomllib's output has no end line" }
    return [dict create corners $corners conditions $conditions rows $rows]
}

# Two limits are equal when both are absent or both are numbers of equal value.
proc lunt::datasheet::same_limit {a b} {
    if {$a eq "" || $b eq ""} { return [expr {$a eq $b}] }
    return [expr {$a == $b}]
}

# Every difference between a datasheet (read_datasheet) and a limits file (limits_rows), both ways; empty when they agree.
# Compared: the corners, and for each row its figure, minimum, maximum, unit, stretch, the conditions of the
# limits file's `at` (a condition's typical value in the datasheet) and its `samples` (the datasheet's sample
# condition's maximum). Not compared: the text of `about` and the statistic.
proc lunt::datasheet::compare {sheet limits} {
    set diffs {}
    set show {{v} { expr {$v eq "" ? "none" : $v} }}
    if {[dict get $sheet corners] ne [dict get $limits corners]} {
        lappend diffs "corners: datasheet [dict get $sheet corners], limits file [dict get $limits corners]"
    }
    set srows [dict get $sheet rows]
    set lrows [dict get $limits rows]
    dict for {name lrow} $lrows {
        if {![dict exists $srows $name]} { lappend diffs "row $name: in the limits file, not in the datasheet"; continue }
        set srow [dict get $srows $name]
        foreach key {minimum maximum} {
            set s [dict get $srow $key]
            set l [dict get $lrow $key]
            if {![same_limit $s $l]} {
                lappend diffs "row $name: $key: datasheet [apply $show $s], limits file [apply $show $l]"
            }
        }
        foreach key {figure unit stretch} {
            if {[dict get $srow $key] ne [dict get $lrow $key]} {
                lappend diffs "row $name: $key: datasheet [dict get $srow $key], limits file [dict get $lrow $key]"
            }
        }
        set conditions [dict get $srow conditions]
        dict for {condition value} [dict get $lrow at] {
            if {![dict exists $conditions $condition typical] || ![same_limit [dict get $conditions $condition typical] $value]} {
                set got [expr {[dict exists $conditions $condition typical] ? [dict get $conditions $condition typical] : "none"}]
                lappend diffs "row $name: condition $condition: datasheet $got, limits file $value"
            }
        }
        set samples [dict get $lrow samples]
        if {$samples ne ""} {
            set got [expr {[dict exists $conditions sample maximum] ? [dict get $conditions sample maximum] : ""}]
            if {![same_limit $got $samples]} {
                lappend diffs "row $name: samples: datasheet [apply $show $got], limits file $samples"
            }
        }
    }
    dict for {name srow} $srows {
        if {![dict exists $lrows $name]} { lappend diffs "row $name: in the datasheet, not in the limits file" }
    }
    return $diffs
}
