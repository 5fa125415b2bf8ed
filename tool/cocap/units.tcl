namespace eval cocap {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# SPICE NUMBERS
# A value is a number with an optional SPICE scale and an optional unit
# name, as in 1p, 0.75pF, 200u, 10meg or 280k. As in SPICE, m is milli and
# meg is mega. Any other trailing letters are an error, where SPICE would
# drop them silently.
proc cocap::value {text unit {what value}} {
    variable scales
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $pattern [string trim $text] -> number suffix]} {
        error "$what: '$text' is not a number in SPICE notation" {} {COCAP VALUE}
    }
    set scale 1.0
    set rest $suffix
    foreach {prefix factor} $scales {
        if {[string match -nocase $prefix* $rest] && ($prefix ne "m" || ![string match -nocase meg* $rest])} {
            # Take the scale only where the rest is then empty or the unit.
            set after [string range $rest [string length $prefix] end]
            if {$after eq "" || [string equal -nocase $after $unit]} {
                set scale $factor
                set rest $after
                break
            }
        }
    }
    if {$rest ne "" && ![string equal -nocase $rest $unit]} {
        error "$what: '$text' has the unit '$rest', which is not $unit" {} {COCAP VALUE}
    }
    return [expr {$number * $scale}]
}

# A value in SPICE notation, for printing and for size.tcl
proc cocap::spice {number {digits 4}} {
    if {$number == 0} {
        return 0
    }
    set magnitude [expr {abs($number)}]
    foreach {suffix factor} {meg 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$magnitude >= $factor * 0.9999} {
            break
        }
    }
    set scaled [expr {$number / $factor}]
    set text [format %.${digits}g $scaled]
    return $text$suffix
}
