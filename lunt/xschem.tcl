# lunt schematic: sized xschem schematics from the fd_miller templates
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] paths.tcl]
source [file join [file dirname [file normalize [info script]]] number.tcl]
package require json
package provide lunt::xschem 0.1

namespace eval lunt::xschem {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable topodir [file join $root lunt topology fd_miller]

    # Kit symbol => the model its instances must carry and the attributes the sizes set, in this order.
    # Lengths (w, l) are written in um with the suffix u; counts (ng, m, b) as integers.
    variable symbols {
        sg13g2_pr/sg13_lv_nmos.sym {models {sg13_lv_nmos} attributes {w l ng m}}
        sg13g2_pr/sg13_lv_pmos.sym {models {sg13_lv_pmos} attributes {w l ng m}}
        sg13g2_pr/rppd.sym         {models {rppd}         attributes {w l m b}}
        sg13g2_pr/cap_cmim.sym     {models {cap_cmim}     attributes {w l m}}
    }
    variable lengths {w l}

    # The flags of xschem's batch netlister (review finding O1). xschem 3.4.7 keeps only the last --tcl of a
    # command line, so both settings go into one.
    variable xschem_flags {-n -s -q -x --tcl {set top_is_subckt 1; set undo_type memory}}
}

# Throws an error that bin/lunt reports as it is, with exit 1.
proc lunt::xschem::fail {message} {
    return -code error -errorcode {LUNT XSCHEM} $message
}

# A path as the messages give it (lunt/paths.tcl).
interp alias {} lunt::xschem::shown {} lunt::shown

# The reason a file operation failed, without the path that Tcl puts in front.
proc lunt::xschem::reason {message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX"} { return [lindex $code 2] }
    return $message
}

# Why PATH cannot be read as a file, or "" when it can.
proc lunt::xschem::not_a_file {path} {
    if {![file exists $path]} { return "does not exist" }
    if {[file isdirectory $path]} { return "is a directory, not a file" }
    if {![file isfile $path]} { return "is not a regular file" }
    return ""
}

# The bytes of a file. WHAT names it in the refusal.
proc lunt::xschem::read_bytes {path what} {
    set problem [not_a_file $path]
    if {$problem ne ""} { fail "$what [shown $path] $problem" }
    if {[catch {
        set f [open $path rb]
        try { read $f } finally { close $f }
    } bytes options]} {
        fail "$what [shown $path] cannot be read: [reason $bytes $options]"
    }
    return $bytes
}

# Strict JSON check: refuses a duplicate key, trailing text, and anything tcllib's json2dict would let through
# silently. Errors name the file and the line.
proc lunt::xschem::check_json {text file} {
    set tokens [regexp -all -inline -indices {"(?:[^"\\]|\\.)*"|-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?|true|false|null|[\[\]{}:,]|\S} $text]
    set pos 0
    json_value $text $tokens pos $file 0
    if {$pos < [llength $tokens]} {
        json_error $text [lindex $tokens $pos 0] $file "text follows the end of the JSON value"
    }
}

# Reads one JSON value from token POS on, and leaves POS after it.
# Nesting is limited so that a deep file is refused before it reaches Tcl's recursion limit.
proc lunt::xschem::json_value {text tokens posVar file depth} {
    upvar 1 $posVar pos
    set token [json_token $text $tokens $pos]
    if {$depth >= 100} { json_error $text [json_at $text $tokens $pos] $file "the values are nested more than 100 deep" }
    switch -regexp -- $token {
        {^\{$} {
            incr pos
            set keys {}
            if {[json_token $text $tokens $pos] eq "\}"} { incr pos; return }
            while 1 {
                set key [json_token $text $tokens $pos]
                if {![regexp {^".*"$} $key]} { json_unexpected $text $tokens $pos $file "a key in quotes" }
                if {$key in $keys} { json_error $text [json_at $text $tokens $pos] $file "the key $key is given twice" }
                lappend keys $key
                incr pos
                if {[json_token $text $tokens $pos] ne ":"} { json_unexpected $text $tokens $pos $file "':' after $key" }
                incr pos
                json_value $text $tokens pos $file [expr {$depth + 1}]
                set next [json_token $text $tokens $pos]
                if {$next eq "\}"} { incr pos; return }
                if {$next ne ","} { json_unexpected $text $tokens $pos $file "',' or '\}'" }
                incr pos
            }
        }
        {^\[$} {
            incr pos
            if {[json_token $text $tokens $pos] eq "\]"} { incr pos; return }
            while 1 {
                json_value $text $tokens pos $file [expr {$depth + 1}]
                set next [json_token $text $tokens $pos]
                if {$next eq "\]"} { incr pos; return }
                if {$next ne ","} { json_unexpected $text $tokens $pos $file "',' or '\]'" }
                incr pos
            }
        }
        {^(".*"|-?[0-9].*|true|false|null)$} { incr pos }
        default { json_unexpected $text $tokens $pos $file "a value" }
    }
}

proc lunt::xschem::json_unexpected {text tokens pos file expected} {
    set token [json_token $text $tokens $pos]
    if {$token eq ""} { json_error $text [string length $text] $file "the file ends where $expected should be" }
    json_error $text [json_at $text $tokens $pos] $file "$expected was expected, not '$token'"
}

# The text of token POS, or "" past the end.
proc lunt::xschem::json_token {text tokens pos} {
    if {$pos >= [llength $tokens]} { return "" }
    return [string range $text {*}[lindex $tokens $pos]]
}

# Where token POS starts, or the end of the text.
proc lunt::xschem::json_at {text tokens pos} {
    if {$pos >= [llength $tokens]} { return [string length $text] }
    return [lindex $tokens $pos 0]
}

proc lunt::xschem::json_error {text index file message} {
    set line [expr {[regexp -all \n [string range $text 0 [expr {$index - 1}]]] + 1}]
    fail "sizes file [shown $file] is not valid JSON, line $line: $message"
}

# Reads a sizes file: a dict whose cells.CELL.devices.NAME hold model, nets and sizes.
proc lunt::xschem::read_sizes {file} {
    set text [encoding convertfrom utf-8 [read_bytes $file "sizes file"]]
    check_json $text $file
    if {[catch {json::json2dict $text} sizes]} { fail "sizes file [shown $file] is not valid JSON: $sizes" }
    if {[catch {dict get $sizes cells} cells] || [catch {dict size $cells}]} {
        fail "sizes file [shown $file] has no object 'cells'"
    }
    dict for {cell body} $cells {
        if {[catch {dict get $body devices} devices] || [catch {dict size $devices}]} {
            fail "sizes file [shown $file]: cell $cell has no object 'devices'"
        }
        dict for {name device} $devices {
            if {[catch {dict get $device model}]} { fail "sizes file [shown $file]: device $name of $cell has no model" }
        }
    }
    return $sizes
}

# Splits the text of an xschem file into records. Each is {tag start end fields}: start and end index the
# record's text, fields is a list of {start end} of its words, braces included.
# A word in braces ends at its matching brace; a backslash escapes the next character.
proc lunt::xschem::records {text file} {
    set records {}
    set n [string length $text]
    set i 0
    while {$i < $n} {
        # Blank space between records.
        if {[string is space [string index $text $i]]} { incr i; continue }
        set start $i
        set tag [string index $text $i]
        incr i
        set fields {}
        while 1 {
            while {$i < $n && [string index $text $i] in {" " "\t" "\r"}} { incr i }
            if {$i >= $n || [string index $text $i] eq "\n"} break
            set from $i
            if {[string index $text $i] eq "\{"} {
                set depth 0
                while {$i < $n} {
                    set c [string index $text $i]
                    if {$c eq "\\"} { incr i 2; continue }
                    if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
                    incr i
                }
                if {$i >= $n} {
                    set line [expr {[regexp -all \n [string range $text 0 $from]] + 1}]
                    fail "template [shown $file], line $line: a brace is not closed"
                }
                incr i
            } else {
                while {$i < $n && ![string is space [string index $text $i]]} { incr i }
            }
            lappend fields [list $from [expr {$i - 1}]]
        }
        lappend records [list $tag $start [expr {$i - 1}] $fields]
    }
    return $records
}

# The attributes of an xschem property string: a list of {key value valuestart valueend}, indices into props.
# A value is a word, or a string in double quotes whose inner text is the value.
proc lunt::xschem::attributes {props} {
    set found {}
    set n [string length $props]
    set i 0
    while {$i < $n} {
        if {[string is space [string index $props $i]]} { incr i; continue }
        set from $i
        while {$i < $n && [string index $props $i] ne "=" && ![string is space [string index $props $i]]} { incr i }
        set key [string range $props $from [expr {$i - 1}]]
        if {$i >= $n || [string index $props $i] ne "="} { continue }
        incr i
        if {[string index $props $i] eq "\""} {
            incr i
            set vstart $i
            while {$i < $n && [string index $props $i] ne "\""} {
                if {[string index $props $i] eq "\\"} { incr i }
                incr i
            }
            set vend [expr {$i - 1}]
            incr i
        } else {
            set vstart $i
            while {$i < $n && ![string is space [string index $props $i]]} {
                if {[string index $props $i] eq "\\"} { incr i }
                incr i
            }
            set vend [expr {$i - 1}]
        }
        lappend found [list $key [string range $props $vstart $vend] $vstart $vend]
    }
    return $found
}

# The kit devices of a template: a dict name => {symbol props_start attributes optional record_start record_end}, in
# file order. A device marked lunt_optional=true may be left out of the sizes.
proc lunt::xschem::template_devices {text file} {
    variable symbols
    set devices [dict create]
    foreach record [records $text $file] {
        lassign $record tag start end fields
        if {$tag eq "\["} { fail "template [shown $file]: embedded symbols are not supported" }
        if {$tag ne "C"} continue
        if {[llength $fields] != 6} { fail "template [shown $file]: an instance record has [llength $fields] fields, not 6" }
        set symbol [string range $text [expr {[lindex $fields 0 0] + 1}] [expr {[lindex $fields 0 1] - 1}]]
        if {![string match sg13g2_pr/* $symbol]} continue
        set pstart [expr {[lindex $fields 5 0] + 1}]
        set props [string range $text $pstart [expr {[lindex $fields 5 1] - 1}]]
        set attrs [attributes $props]
        set names [lmap a $attrs {if {[lindex $a 0] eq "name"} {lindex $a 1} else continue}]
        if {[llength $names] != 1} { fail "template [shown $file]: an instance of $symbol has [llength $names] names" }
        set name [lindex $names 0]
        set vector {}
        if {[string first "\[" $name] >= 0} {
            set vector [vector_name $name]
            if {![llength $vector]} { fail "template [shown $file]: device $name is a vector instance lunt schematic cannot size; it must be named NAME\[H:0\]" }
            set name [lindex $vector 0]
        }
        if {![dict exists $symbols $symbol]} { fail "template [shown $file]: device $name is a $symbol, which lunt schematic cannot size" }
        if {[dict exists $devices $name]} { fail "template [shown $file]: device $name is drawn twice" }

        # Optional mark
        set marks [lmap a $attrs {if {[lindex $a 0] eq "lunt_optional"} {lindex $a 1} else continue}]
        if {[llength $marks] > 1} { fail "template [shown $file]: device $name sets lunt_optional [llength $marks] times; it must set it once" }
        if {[llength $marks] && [lindex $marks 0] ne "true"} {
            fail "template [shown $file]: device $name has lunt_optional='[lindex $marks 0]'; the only value it takes is true"
        }
        # A vector left out would leave its bus labels behind.
        if {[llength $marks] && [llength $vector]} {
            fail "template [shown $file]: device $name is a vector instance, which cannot be marked lunt_optional"
        }
        dict set devices $name [list $symbol $pstart $attrs [llength $marks] $start $end]
    }
    return $devices
}

# The name and highest index of a vector instance's name NAME[H:0], or {} for any other name.
proc lunt::xschem::vector_name {name} {
    if {[regexp {^([A-Za-z0-9_]+)\[([0-9]+):0\]$} $name - base high]} { return [list $base [scan $high %d]] }
    return {}
}

# The edits that write the chain buses of the counted devices COUNTS (name => count) into the labels of a template:
# a list of {from to text}. A device R of count n is a vector instance R[n-1:0] whose units are chained over the bus
# r (its name in lower case): the template's labels must name r[H:0] twice, on the chain's P and M sides, and both
# become r[n-2:0], or drop out for n = 1. HIGHS gives each device's drawn H, which the labels' must be one below.
proc lunt::xschem::bus_edits {text file counts highs cell} {
    set buses [dict create]
    dict for {name count} $counts { dict set buses [string tolower $name] [list $name $count 0] }
    set edits {}
    foreach record [records $text $file] {
        lassign $record tag start end fields
        if {$tag ne "C"} continue
        set pstart [expr {[lindex $fields 5 0] + 1}]
        set props [string range $text $pstart [expr {[lindex $fields 5 1] - 1}]]
        foreach a [attributes $props] {
            lassign $a key value vstart vend
            if {$key ne "lab"} continue
            set terms {}
            set changed 0
            foreach term [split $value ,] {
                regexp {^([^\[]*)} $term - base
                if {![dict exists $buses $base]} { lappend terms $term; continue }
                lassign [dict get $buses $base] name count seen
                set where "template [shown $file]: label $value of $cell"
                if {![regexp {^[^\[]+\[([0-9]+):0\]$} $term - high] || [scan $high %d] != [dict get $highs $name] - 1} {
                    fail "$where: the bus $base of device $name must be written $base\[[expr {[dict get $highs $name] - 1}]:0\]"
                }
                dict set buses $base [list $name $count [incr seen]]
                set changed 1
                if {$count > 1} { lappend terms "$base\[[expr {$count - 2}]:0\]" }
            }
            if {!$changed} continue
            if {![llength $terms]} { fail "$where: the label holds only the bus $base, which a count of 1 leaves empty" }
            lappend edits [list [expr {$pstart + $vstart}] [expr {$pstart + $vend}] [join $terms ,]]
        }
    }
    dict for {bus entry} $buses {
        lassign $entry name count seen
        if {$seen != 2} {
            fail "template [shown $file]: the bus $bus of device $name of $cell is in $seen labels; a chain needs it in 2, its P and M sides"
        }
    }
    return $edits
}

# A size as the schematic gives it: lengths in um with the suffix u, counts as integers: ng, m and count (a vector
# instance's length) at least 1, b (an rppd's bends) at least 0.
proc lunt::xschem::value {attribute given where} {
    variable lengths
    set x [lunt::number $given problem]
    if {$problem ne ""} { fail "$where: $attribute is $problem" }
    if {$attribute in $lengths} {
        # A length too small for a double reads as 0 and is refused here.
        if {$x <= 0} { fail "$where: $attribute = '$given' is not a length above 0 (um)" }
        set shortest [expr {double($x)}]
        regsub {\.0$} $shortest {} shortest
        return ${shortest}u
    }
    if {$x != round($x)} { fail "$where: $attribute = '$given' is not a whole number" }
    set least [expr {$attribute eq "b" ? 0 : 1}]
    if {$x < $least} { fail "$where: $attribute = '$given' is below $least" }
    return [expr {round($x)}]
}

# Returns the text of the sized schematic of CELL: the template's text with the size values replaced, the optional
# devices that the sizes leave out removed, and the note added. Nothing is written.
proc lunt::xschem::sized_text {template sizes_file sizes cell} {
    variable symbols
    set problem [not_a_file $template]
    if {$problem ne ""} { fail "template [shown $template] of cell $cell $problem" }
    set text [read_bytes $template template]
    set devices [template_devices $text $template]
    if {![dict exists $sizes cells $cell devices]} { fail "sizes file [shown $sizes_file] has no cell $cell" }
    set given [dict get $sizes cells $cell devices]

    # Optional devices the sizes leave out, each record removed with its line end
    set edits {}
    dict for {name device} $devices {
        lassign $device symbol pstart attrs optional start end
        if {!$optional || [dict exists $given $name]} continue
        if {[string index $text [expr {$end + 1}]] eq "\n"} { incr end }
        lappend edits [list $start $end ""]
        dict unset devices $name
    }

    set unsized [lmap name [dict keys $devices] {if {[dict exists $given $name]} continue; set name}]
    if {[llength $unsized]} {
        fail "template [shown $template]: device[expr {[llength $unsized] > 1 ? "s" : ""}] [join $unsized {, }] of $cell\
              [expr {[llength $unsized] > 1 ? "have" : "has"}] no size in [shown $sizes_file]"
    }
    set undrawn [lmap name [dict keys $given] {if {[dict exists $devices $name]} continue; set name}]
    if {[llength $undrawn]} {
        fail "sizes file [shown $sizes_file]: device[expr {[llength $undrawn] > 1 ? "s" : ""}] [join $undrawn {, }] of $cell\
              [expr {[llength $undrawn] > 1 ? "are" : "is"}] not in template [shown $template]"
    }

    set counts [dict create]
    set highs [dict create]
    dict for {name device} $devices {
        lassign $device symbol pstart attrs
        set rule [dict get $symbols $symbol]
        set size [dict get $given $name]
        set where "device $name of $cell in [shown $sizes_file] and [shown $template]"

        # Vector instances: the name NAME[count-1:0]
        set spans [lmap a $attrs {if {[lindex $a 0] eq "name"} {lrange $a 1 3} else continue}]
        lassign [lindex $spans 0] drawn_name vstart vend
        set vector [vector_name $drawn_name]
        if {[dict exists $size count] && ![llength $vector]} {
            fail "$where: the sizes give a count, the template draws $drawn_name, not a vector $name\[H:0\]"
        }
        if {[llength $vector] && ![dict exists $size count]} {
            fail "$where: the template draws the vector $drawn_name, the sizes give no count"
        }
        if {[llength $vector]} {
            set count [value count [dict get $size count] $where]
            dict set counts $name $count
            dict set highs $name [lindex $vector 1]
            lappend edits [list [expr {$pstart + $vstart}] [expr {$pstart + $vend}] "$name\[[expr {$count - 1}]:0\]"]
        }

        set model [dict get $size model]
        set drawn [lmap a $attrs {if {[lindex $a 0] eq "model"} {lindex $a 1} else continue}]
        if {$model ni [dict get $rule models] || $drawn ne [list $model]} {
            fail "$where: the sizes give model '$model', the template draws [join $drawn] ($symbol)"
        }
        foreach attribute [dict get $rule attributes] {
            if {![dict exists $size $attribute]} { fail "$where: the sizes give no $attribute" }
            set new [value $attribute [dict get $size $attribute] $where]
            set spans [lmap a $attrs {if {[lindex $a 0] eq $attribute} {lrange $a 2 3} else continue}]
            if {[llength $spans] != 1} {
                fail "$where: the template sets $attribute [llength $spans] times; it must set it once"
            }
            lassign [lindex $spans 0] vstart vend
            lappend edits [list [expr {$pstart + $vstart}] [expr {$pstart + $vend}] $new]
        }
    }
    lappend edits {*}[bus_edits $text $template $counts $highs $cell]

    # From the end, so that the indices of the edits still to be made stay valid.
    # An empty value (to = from - 1) gets the new value inserted.
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit from to new
        set text "[string range $text 0 [expr {$from - 1}]]$new[string range $text [expr {$to + 1}] end]"
    }
    return [add_note $text $template $sizes_file]
}

# The note: line 2 of the file, inside the version record (xschem needs that record first).
proc lunt::xschem::note {template sizes_file} {
    return "* written by lunt schematic from [shown $template] and [shown $sizes_file]; do not edit"
}

proc lunt::xschem::add_note {text template sizes_file} {
    set note [encoding convertto utf-8 [note $template $sizes_file]]
    lassign [lindex [records $text $template] 0] tag start end fields
    if {$tag ne "v" || $start != 0 || ![string match "\{xschem version=*" [string range $text {*}[lindex $fields 0]]]} {
        fail "template [shown $template]: its first line is not xschem's version record 'v \{xschem version=...'"
    }
    set newline [string first \n $text]
    if {$newline < 0 || $newline > $end} {
        # A version record of one line: open it up before its closing brace.
        return "[string range $text 0 [expr {$end - 1}]]\n$note\n[string range $text $end end]"
    }
    return "[string range $text 0 $newline]$note\n[string range $text [expr {$newline + 1}] end]"
}

# The kind of file at PATH as a message names it, not following a link, or "" when there is none.
proc lunt::xschem::kind {path} {
    if {[catch {file lstat $path status}]} { return "" }
    set names {link "symbolic link" fifo "named pipe" characterSpecial device blockSpecial device}
    if {[dict exists $names $status(type)]} { return [dict get $names $status(type)] }
    return $status(type)
}

# Writes FILES (name => bytes) into OUTDIR, all of them or none. They are written and read back in a temporary
# folder beside OUTDIR, then moved in. The files they replace are kept aside until every move has succeeded, and
# are put back when one fails.
proc lunt::xschem::write_all {outdir files} {
    set outdir [file normalize $outdir]
    set parent [file dirname $outdir]
    set none "so no file was written"

    # Refusals before writing
    if {[file exists $outdir]} {
        if {![file isdirectory $outdir]} { fail "[shown $outdir]: is not a directory, $none" }
        if {![file writable $outdir]} { fail "[shown $outdir]: the directory is read-only, $none" }
    }
    dict for {name bytes} $files {
        set target [file join $outdir $name]
        set kind [kind $target]
        if {$kind eq ""} continue
        if {$kind ne "file"} { fail "[shown $target]: is a $kind, not a file, $none" }
        if {![file writable $target]} { fail "[shown $target]: is read-only, $none" }
    }

    # Folders a failed call removes again, outermost first
    set made {}
    for {set folder $outdir} {![file exists $folder]} {set folder [file dirname $folder]} {
        set made [linsert $made 0 $folder]
    }

    set temporary ""
    set keep 0
    set done 0
    try {
        if {[catch {file mkdir $parent} message options]} {
            fail "[shown $parent]: cannot be made ([reason $message $options]), $none"
        }
        for {set n 0} {$temporary eq ""} {incr n} {
            if {$n >= 100} { fail "[shown $parent]: holds 100 temporary folders of process [pid], $none" }
            set folder [file join $parent .[file tail $outdir].lunt-schematic.[pid].$n]
            if {[kind $folder] ne ""} continue
            set temporary $folder
        }
        if {[catch {file mkdir [file join $temporary new] [file join $temporary old]} message options]} {
            fail "[shown $temporary]: cannot be made ([reason $message $options]), $none"
        }

        # Write and read back
        dict for {name bytes} $files {
            set path [file join $temporary new $name]
            if {[catch {
                set f [open $path wb]
                try { puts -nonewline $f $bytes } finally { close $f }
            } message options]} {
                fail "[shown $path]: cannot be written ([reason $message $options]), $none"
            }
            if {[read_bytes $path "temporary file"] ne $bytes} {
                fail "[shown $path]: reads back other bytes than were written, $none"
            }
        }
        if {[catch {file mkdir $outdir} message options]} {
            fail "[shown $outdir]: cannot be made ([reason $message $options]), $none"
        }

        # Move in
        set steps {}
        dict for {name bytes} $files {
            set target [file join $outdir $name]
            set aside [file join $temporary old $name]
            lappend steps [list $target $aside 0 0]
            if {[catch {
                if {[kind $target] ne ""} {
                    file rename $target $aside
                    lset steps end 2 1
                }
                file rename [file join $temporary new $name] $target
                lset steps end 3 1
            } message options]} {
                set failure "[shown $target]: cannot be moved into place ([reason $message $options])"
                set lost [put_back $steps]
                if {[llength $lost]} {
                    set keep 1
                    fail "$failure, and [join $lost {, and }]. The earlier files are kept in [shown [file join $temporary old]]"
                }
                fail "$failure, so [shown $outdir] is left as it was"
            }
        }
        set done 1
    } finally {
        if {$temporary ne "" && !$keep} { catch {file delete -force $temporary} }
        if {!$done && !$keep} {
            foreach folder [lreverse $made] { catch {file delete $folder} }
        }
    }
}

# Undoes the moves STEPS ({target aside kept placed}), last first. Returns what could not be put back.
proc lunt::xschem::put_back {steps} {
    set lost {}
    foreach step [lreverse $steps] {
        lassign $step target aside kept placed
        if {[catch {
            if {$placed} { file delete $target }
            if {$kept} { file rename $aside $target }
        } message options]} {
            lappend lost "[shown $target] cannot be put back ([reason $message $options])"
        }
    }
    return $lost
}

# lunt schematic SIZES OUTDIR ?CELL ...?: writes OUTDIR/CELL.sch and OUTDIR/CELL.sym for each CELL named, or, with
# none named, for each cell of SIZES that has a template. Every cell is checked before anything is written, and
# the files are written all or none. Returns the paths written.
proc lunt::xschem::schematic {sizes_file outdir {cells {}} {topodir {}}} {
    if {$topodir eq ""} { set topodir $lunt::xschem::topodir }
    set sizes [read_sizes $sizes_file]
    if {![llength $cells]} {
        foreach cell [dict keys [dict get $sizes cells]] {
            if {[file exists [file join $topodir $cell.sch]] || [file exists [file join $topodir $cell.sym]]} {
                lappend cells $cell
            }
        }
        if {![llength $cells]} { fail "no cell of [shown $sizes_file] has a template in [shown $topodir]" }
    }
    set files [dict create]
    foreach cell $cells {
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $cell]} { fail "cell name '$cell' is not a plain file name" }
        if {[dict exists $files $cell.sch]} continue
        if {![dict exists $sizes cells $cell]} { fail "sizes file [shown $sizes_file] has no cell $cell" }
        set template [file join $topodir $cell.sch]
        set symbol [file join $topodir $cell.sym]
        foreach {what path} [list template $template symbol $symbol] {
            set problem [not_a_file $path]
            if {$problem ne ""} { fail "$what [shown $path] of cell $cell $problem" }
        }
        dict set files $cell.sch [sized_text $template $sizes_file $sizes $cell]
        # xschem takes the .subckt port order from the symbol, so the template's symbol goes beside the schematic.
        dict set files $cell.sym [read_bytes $symbol symbol]
    }
    write_all $outdir $files
    return [lmap name [dict keys $files] {file join $outdir $name}]
}

# bin/lunt schematic SIZES.json OUTDIR ?CELL ...?
proc lunt::xschem::schematic_command {args} {
    if {[llength $args] < 2} { fail "usage: lunt schematic SIZES.json OUTDIR ?CELL ...?" }
    lassign $args sizes_file outdir
    set written [schematic $sizes_file $outdir [lrange $args 2 end]]
    foreach path $written {
        puts "lunt schematic: wrote $path"
    }
    foreach cell [dict keys [dict get [read_sizes $sizes_file] cells]] {
        if {[file join $outdir $cell.sch] ni $written} {
            puts "lunt schematic: $cell has no template in [shown $lunt::xschem::topodir]; not written"
        }
    }
}

# Netlists an xschem schematic into OUTDIR/NAME.spice with the kit's rc file and returns that path.
proc lunt::xschem::netlist {schematic outdir} {
    variable xschem_flags
    global env
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set out [file join $outdir [file rootname [file tail $schematic]].spice]
    # xschem needs a ~/.xschem folder even in batch mode.
    set folders [list $outdir]
    if {[info exists env(HOME)]} { lappend folders [file join $env(HOME) .xschem] }
    foreach folder $folders {
        if {[catch {file mkdir $folder} message options]} { fail "[shown $folder]: cannot be made ([reason $message $options])" }
    }
    if {[catch {file delete $out} message options]} { fail "[shown $out]: cannot be removed ([reason $message $options])" }
    if {[catch {exec xschem {*}$xschem_flags --rcfile $rc -o $outdir $schematic 2>@1} log]} {
        fail "xschem could not netlist [shown $schematic]: $log"
    }
    if {![file isfile $out] || ![file size $out]} { fail "xschem wrote no netlist [shown $out] for [shown $schematic]: $log" }
    return $out
}

# The SPICE lines of a netlist with continuation lines joined.
proc lunt::xschem::spice_lines {file} {
    set lines {}
    foreach line [split [encoding convertfrom utf-8 [read_bytes $file netlist]] \n] {
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Holds the .subckt line of CELL in a netlist to PORTS, in order (review finding O1). Returns the ports; throws an
# error naming what differs.
proc lunt::xschem::check_ports {netlist cell ports} {
    set found {}
    set commented 0
    foreach line [spice_lines $netlist] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line - name rest] && [string equal -nocase $name $cell]} {
            lappend found [lmap word [regexp -all -inline {\S+} $rest] {if {[string match *=* $word]} continue; set word}]
        } elseif {[regexp -nocase {^\s*\*+\s*\.subckt\s+(\S+)} $line - name] && [string equal -nocase $name $cell]} {
            set commented 1
        }
    }
    if {![llength $found]} {
        fail "[shown $netlist] has no .subckt line for $cell[expr {$commented ? " (only a comment '**.subckt': xschem ran without top_is_subckt)" : ""}]"
    }
    if {[llength $found] > 1} { fail "[shown $netlist] has [llength $found] .subckt lines for $cell" }
    set got [lindex $found 0]
    if {$got ne $ports} {
        fail "[shown $netlist]: .subckt $cell has ports '$got', not '$ports'"
    }
    return $got
}

# The instances of a netlist's subcircuit CELL: a dict name => {nodes model params}, params a dict.
proc lunt::xschem::subckt_instances {netlist cell} {
    set instances [dict create]
    set inside 0
    foreach line [spice_lines $netlist] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line - name]} { set inside [string equal -nocase $name $cell]; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set inside 0; continue }
        if {!$inside || ![regexp {^[A-Za-z]} $line]} continue
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        set params [dict create]
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word - key value]} { dict set params [string tolower $key] $value } else { lappend plain $word }
        }
        dict set instances [lindex $words 0] [list [lrange $plain 0 end-1] [lindex $plain end] $params]
    }
    return $instances
}

# A length as a netlist gives it ("4u", "0.5u", "4e-06"), in um, or "" when it is none.
proc lunt::xschem::microns {text} {
    if {[regexp {^([-+0-9.eE]+)u$} $text - number] && [string is double -strict $number]} { return $number }
    if {[string is double -strict $text]} { return [expr {$text * 1e6}] }
    return ""
}

# The differences between the netlisted lunt_ladder of NETLIST and the sizes dict SIZES, as a list of lines; empty
# when they agree. The unit rppd are walked from in to out: the string must not branch or break, every unit must be
# the sizes' unit, each tap k must lie ladder.taps[k] units from in and out ladder.count units. Each counted device of
# cells.lunt_ladder must be its count of units between its nets, and every other device must be in the netlist with
# its nets and sizes; the switches' widths must be ladder.switches and the caps ladder.feedback_caps.
proc lunt::xschem::ladder_problems {sizes netlist} {
    set instances [subckt_instances $netlist lunt_ladder]
    if {![dict size $instances]} { fail "[shown $netlist] has no instance in a subcircuit lunt_ladder" }
    foreach key {cells.lunt_ladder.devices ladder.unit ladder.count ladder.taps ladder.switches ladder.feedback_caps} {
        if {![dict exists $sizes {*}[split $key .]]} { fail "the sizes have no $key" }
    }
    set devices [dict get $sizes cells lunt_ladder devices]
    set ladder [dict get $sizes ladder]
    foreach key {taps switches feedback_caps} {
        if {[llength [dict get $ladder $key]] != 9} { fail "the sizes' ladder.$key holds [llength [dict get $ladder $key]] values, not 9" }
    }
    dict for {name device} $devices {
        if {[dict exists $device count] && ![regexp {^[A-Za-z0-9_]+$} $name]} { fail "the sizes' counted device '$name' is not a plain name" }
    }
    set unit [dict get $ladder unit]
    set problems {}
    set same {{a b} { expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))} }}

    # The string's units and the nodes they join
    set units [dict create]
    set joins [dict create]
    dict for {name instance} $instances {
        lassign $instance nodes model params
        if {$model ne "rppd"} continue
        if {[llength $nodes] != 3} { lappend problems "$name has [llength $nodes] nodes, not 3 (p n body)"; continue }
        lassign $nodes p n body
        if {$body ne "vss"} { lappend problems "$name has its body on $body, not vss" }
        foreach key {w l} {
            set got [expr {[dict exists $params $key] ? [microns [dict get $params $key]] : ""}]
            if {$got eq "" || ![apply $same $got [dict get $unit $key]]} {
                lappend problems "$name $key=[expr {[dict exists $params $key] ? [dict get $params $key] : "none"}], not the unit's [dict get $unit $key]u"
            }
        }
        foreach {key want} [list b [dict get $unit b] m 1] {
            if {![dict exists $params $key] || ![string is integer -strict [dict get $params $key]] || [dict get $params $key] != $want} {
                lappend problems "$name $key=[expr {[dict exists $params $key] ? [dict get $params $key] : "none"}], not $want"
            }
        }
        dict set units $name [list $p $n]
        dict lappend joins $p $name
        dict lappend joins $n $name
    }

    # Walk from in to out
    set position [dict create in 0]
    set placed [dict create]
    set node in
    set walked 0
    while {$node ne "out"} {
        set next [lmap name [expr {[dict exists $joins $node] ? [dict get $joins $node] : {}}] {
            if {[dict exists $placed $name]} continue; set name
        }]
        if {[llength $next] != 1} {
            lappend problems [expr {[llength $next] ? "the string branches at $node ([join $next {, }])" : "the string breaks at $node after $walked units"}]
            break
        }
        set name [lindex $next 0]
        dict set placed $name $walked
        lassign [dict get $units $name] p n
        set node [expr {$p eq $node ? $n : $p}]
        incr walked
        if {[dict exists $position $node]} { lappend problems "the string comes back to $node"; break }
        dict set position $node $walked
    }
    set loose [lmap name [dict keys $units] {if {[dict exists $placed $name]} continue; set name}]
    if {[llength $loose]} { lappend problems "[llength $loose] units are off the string from in to out: [lrange $loose 0 4]" }
    if {$node eq "out" && $walked != [dict get $ladder count]} {
        lappend problems "out lies $walked units from in, not ladder.count [dict get $ladder count]"
    }
    # Positions only along a whole string; a break is reported once above
    set whole [expr {$node eq "out"}]
    foreach k {0 1 2 3 4 5 6 7 8} want [dict get $ladder taps] {
        if {!$whole} break
        if {![dict exists $position tap$k]} { lappend problems "tap$k is not on the string"; continue }
        if {[dict get $position tap$k] != $want} { lappend problems "tap$k lies [dict get $position tap$k] units from in, not $want" }
    }

    # The counted devices, each its count of units between its nets
    set counted [dict create]
    dict for {name device} $devices {
        if {![dict exists $device count]} continue
        set count [dict get $device count]
        set mine [lsort [lmap unit [dict keys $units] {if {![regexp "^X$name\\\[\[0-9\]+\\\]\$" $unit]} continue; set unit}]]
        foreach unit $mine { dict set counted $unit 1 }
        if {[llength $mine] != $count} { lappend problems "$name has [llength $mine] units, not its count $count" }
        if {!$whole} continue
        foreach net [list [dict get $device p] [dict get $device n]] {
            if {![dict exists $position $net]} { lappend problems "$name: $net is not on the string" }
        }
        if {![dict exists $position [dict get $device p]] || ![dict exists $position [dict get $device n]]} continue
        set from [dict get $position [dict get $device p]]
        set to [dict get $position [dict get $device n]]
        if {$to - $from != $count} { lappend problems "$name: [dict get $device n] lies [expr {$to - $from}] units past [dict get $device p], not its count $count" }
        set outside [lmap unit $mine {
            if {[dict exists $placed $unit] && [dict get $placed $unit] >= $from && [dict get $placed $unit] < $to} continue; set unit
        }]
        if {[llength $outside]} { lappend problems "$name: [llength $outside] units lie outside [dict get $device p] to [dict get $device n]" }
    }
    set strays [lmap unit [dict keys $units] {if {[dict exists $counted $unit]} continue; set unit}]
    if {[llength $strays]} { lappend problems "units of no counted device: [lrange $strays 0 4]" }

    # The other devices, their nets and sizes
    dict for {name device} $devices {
        if {[dict exists $device count]} continue
        if {![dict exists $instances X$name]} { lappend problems "$name is not in the netlist"; continue }
        lassign [dict get $instances X$name] nodes model params
        if {$model ne [dict get $device model]} { lappend problems "$name is a $model, not a [dict get $device model]"; continue }
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos { set terminals {d g s b}; set keys {w l ng m} }
            cap_cmim { set terminals {plus minus}; set keys {w l m} }
            default { lappend problems "$name has the model $model, which this check does not know"; continue }
        }
        set want [lmap terminal $terminals {dict get $device $terminal}]
        if {$nodes ne $want} { lappend problems "$name on $nodes, not $want ($terminals)" }
        foreach key $keys {
            set given [expr {[dict exists $params $key] ? [dict get $params $key] : "none"}]
            if {$key in {w l}} {
                set got [microns $given]
                if {$got eq "" || ![apply $same $got [dict get $device $key]]} { lappend problems "$name $key=$given, not [dict get $device $key]u" }
            } elseif {![string is integer -strict $given] || $given != [dict get $device $key]} {
                lappend problems "$name $key=$given, not [dict get $device $key]"
            }
        }
    }
    set known [lmap name [dict keys $devices] {string cat X $name}]
    set extra [lmap name [dict keys $instances] {if {$name in $known || [dict exists $units $name]} continue; set name}]
    if {[llength $extra]} { lappend problems "netlist devices not in the sizes: $extra" }

    # The switches and caps against the ladder section
    foreach k {0 1 2 3 4 5 6 7 8} widths [dict get $ladder switches] side [dict get $ladder feedback_caps] {
        foreach prefix {MN MP} width $widths {
            if {![dict exists $instances X$prefix$k]} { lappend problems "switch $prefix$k is not in the netlist"; continue }
            set params [lindex [dict get $instances X$prefix$k] 2]
            set got [microns [expr {[dict exists $params w] ? [dict get $params w] : ""}]]
            if {$got eq "" || ![apply $same $got $width]} { lappend problems "switch $prefix$k is $got um wide, not ladder.switches\[$k\] $width" }
        }
        if {$side > 0} {
            if {![dict exists $instances XCF$k]} { lappend problems "CF$k of side $side is not in the netlist"; continue }
            set params [lindex [dict get $instances XCF$k] 2]
            foreach key {w l} {
                set got [microns [expr {[dict exists $params $key] ? [dict get $params $key] : ""}]]
                if {$got eq "" || ![apply $same $got $side]} { lappend problems "CF$k $key is $got um, not ladder.feedback_caps\[$k\] $side" }
            }
        } elseif {[dict exists $instances XCF$k]} {
            lappend problems "CF$k is in the netlist, but ladder.feedback_caps\[$k\] is $side"
        }
    }
    return $problems
}
