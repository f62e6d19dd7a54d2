# lunt/number.tcl: the one number reader of Lunt
package require Tcl 8.6

namespace eval lunt {}

# VALUE as a finite double; ERRVAR is set to "" or to the reason it is none.
# Only decimal numbers are read: hex, NaN, Inf and overflow are refused, and 010 is ten.
proc lunt::number {value errVar} {
    upvar 1 $errVar err
    set err ""

    # plain decimal text
    if {[string trimleft $value +-0123456789.eE] eq "" && [string is double -strict $value]} {
        scan $value %g x
        if {abs($x) <= 1.7976931348623157e308} { return $x }
        set err "not finite: '$value'"
        return ""
    }

    # anything else, with the reason
    set value [string trim $value]
    if {$value eq ""} { set err "missing"; return "" }
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        set err "not a number: '$value'"
        return ""
    }
    scan $value %g x
    if {abs($x) <= 1.7976931348623157e308} { return $x }
    set err "not finite: '$value'"
    return ""
}
