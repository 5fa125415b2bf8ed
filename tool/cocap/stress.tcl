namespace eval cocap::stress {
    # Nodes of each element that is a pump device, before its model
    variable terminals {m 4 d 2 q 3 j 3}

    # Elements that are not devices
    # R, C and L are wiring or parasitics of an extraction, and sources,
    # controlled sources and couplings are parts of no pump device.
    variable others {r c l v i b e f g h k}
}

proc cocap::stress::fail {kind message} {
    error $message {} [list COCAP STRESS $kind]
}

# NETLIST
# A dict of each subckt's ports and instances, each instance a name, its
# kind, its nodes and its cell or model. Elements that are not devices keep
# no nodes. Everything is lowercase, as ngspice reads it.
proc cocap::stress::read {path} {
    variable terminals
    variable others
    if {![file isfile $path]} {
        fail missing "the netlist $path is missing"
    }
    # The builtin, as this namespace has its own read
    set channel [open $path r]
    set text [string tolower [::read $channel]]
    close $channel

    # Logical lines
    # A continuation joins the line before it across comment and blank
    # lines, and the joined line keeps the number of its first line.
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(^|\s)[$;].*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $logical]} {
                fail netlist "$path line $number: a continuation line with no line before it"
            }
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
            continue
        }
        lappend logical [list $number $line]
    }

    # Subckts
    set subckts [dict create]
    set open ""
    foreach entry $logical {
        lassign $entry number line
        set where "$path line $number"
        set words [words $line $where]
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt {
                if {$open ne ""} {
                    fail netlist "$where: a .subckt inside the .subckt $open"
                }
                set names [lrange $words 1 end]
                if {![llength $names]} {
                    fail netlist "$where: a .subckt with no name"
                }
                set open [lindex $names 0]
                if {[dict exists $subckts $open]} {
                    fail netlist "$where: the .subckt $open is defined twice"
                }
                dict set subckts $open [dict create ports [lrange $names 1 end] instances {}]
                set opened $number
            }
            .ends {
                if {$open eq ""} {
                    fail netlist "$where: a .ends with no .subckt open"
                }
                if {[llength $words] > 1 && [lindex $words 1] ne $open} {
                    fail netlist "$where: a .ends [lindex $words 1] closes the .subckt $open"
                }
                set open ""
            }
            .* {
            }
            default {
                if {$open eq ""} {
                    continue
                }
                set kind [string index $first 0]
                set nodes [lrange $words 1 end]
                if {$kind eq "x"} {
                    if {![llength $nodes]} {
                        fail netlist "$where: an X line with no cell"
                    }
                    set cell [lindex $nodes end]
                    set nodes [lrange $nodes 0 end-1]
                } elseif {[dict exists $terminals $kind]} {
                    set count [dict get $terminals $kind]
                    # A bipolar's fourth word is its substrate node when a
                    # model follows it, and its model when an area follows.
                    if {$kind eq "q" && [llength $nodes] > 4 && ![number [lindex $nodes 4]]} {
                        set count 4
                    }
                    if {[llength $nodes] <= $count} {
                        fail netlist "$where: [string toupper $kind] needs $count nodes and a model: $line"
                    }
                    set cell [lindex $nodes $count]
                    set nodes [lrange $nodes 0 $count-1]
                } elseif {$kind in $others} {
                    set nodes {}
                    set cell ""
                } else {
                    fail netlist "$where: an element of kind [string toupper $kind] is not read: $line"
                }
                set instances [dict get $subckts $open instances]
                lappend instances [list $first $kind $nodes $cell]
                dict set subckts $open instances $instances
            }
        }
    }
    if {$open ne ""} {
        fail netlist "$path line $opened: the .subckt $open has no .ends"
    }
    if {![dict size $subckts]} {
        fail netlist "$path holds no .subckt"
    }
    return $subckts
}

# The words of LINE without its key=value parameters and params:
# Braces and quotes hold an expression together. A parameter with a space
# beside its = would leave a value that reads as a node, so it fails.
proc cocap::stress::words {line where} {
    set tokens [regexp -all -inline {(?:[^\s{}']+|\{[^{}]*\}|'[^']*')+} $line]
    if {[regsub -all {\s} [join $tokens ""] ""] ne [regsub -all {\s} $line ""]} {
        fail netlist "$where: an unbalanced brace or quote: $line"
    }
    set words {}
    foreach token $tokens {
        if {[regexp {^=|=$} $token]} {
            fail netlist "$where: a parameter with a space beside its =: $line"
        }
        if {$token ne "params:" && [string first = $token] < 0} {
            lappend words $token
        }
    }
    return $words
}

proc cocap::stress::number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# DEVICES
# The devices of TOP, placed by the bench as PREFIX PINS... TOP, each as
# its dotted path, cell and terminal nets as ngspice names them
proc cocap::stress::devices {netlist top prefix pins} {
    set top [string tolower $top]
    set prefix [string tolower $prefix]
    if {![dict exists $netlist $top]} {
        fail hierarchy "the netlist has no subckt $top, only [join [dict keys $netlist] {, }]"
    }
    set ports [dict get $netlist $top ports]
    if {[llength $pins] != [llength $ports]} {
        fail hierarchy "$top has [llength $ports] ports ($ports), and the bench gives [llength $pins] nets ($pins)"
    }
    set nets [dict create]
    foreach port $ports pin $pins {
        set pin [string tolower $pin]
        dict set nets $port [expr {$pin in {0 gnd} ? 0 : $pin}]
    }
    set result {}
    expand $netlist $top $prefix $nets {} result
    return $result
}

# Flatten CELL at PATH, whose ports connect to NETS, into the list RESULT
proc cocap::stress::expand {netlist cell path nets above variable} {
    upvar 1 $variable result
    if {$cell in $above} {
        fail hierarchy "the subckt $cell instantiates itself: [join [concat $above $cell] { > }]"
    }
    lappend above $cell
    foreach instance [dict get $netlist $cell instances] {
        lassign $instance name kind nodes model
        set mapped {}
        foreach node $nodes {
            if {$node in {0 gnd}} {
                lappend mapped 0
            } elseif {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } else {
                lappend mapped $path.$node
            }
        }
        if {$kind eq "x" && [dict exists $netlist $model]} {
            set ports [dict get $netlist $model ports]
            if {[llength $ports] != [llength $nodes]} {
                fail hierarchy "$path.$name has [llength $nodes] nodes, and its subckt $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $mapped {
                dict set inner $port $net
            }
            expand $netlist $model $path.$name $inner $above result
        } elseif {$kind in {x m d q j}} {
            lappend result [list $path.$name $model $mapped]
        }
    }
}

# PAIRS
proc cocap::stress::pairs {devices} {
    set result [dict create]
    foreach device $devices {
        lassign $device path cell nets
        set seen {}
        foreach first $nets {
            foreach second $nets {
                set pair [lsort [list $first $second]]
                if {$first ne $second && $pair ni $seen} {
                    lappend seen $pair
                    dict lappend result $pair $path
                }
            }
        }
    }
    return $result
}

# NGSPICE LINES
# Each name goes in quotes, as in v("xdut.n1"), which ngspice also takes
# for names with - or / in them. A let that fails leaves its vector as it
# was, so each vector is removed first. Its echo then prints no value,
# which the log reader refuses, where it would have printed an older one.
proc cocap::stress::control {pairs run file} {
    if {![regexp {^[a-z0-9_]+$} $run]} {
        fail argument "the run '$run' is not a word of a-z, 0-9 and _"
    }
    if {$file eq "" || [regexp {[\s"$;]} $file]} {
        fail argument "the stress log '$file' is not a path that ngspice echo can write to"
    }
    set lines {}
    set index 0
    dict for {pair devices} $pairs {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            fail argument "'$pair' is not a pair of two nets"
        }
        # A node named like a vector would be overwritten by it
        set terms {}
        foreach net $pair {
            if {[regexp {[\s"$;]} $net] || [regexp {^stress_[0-9]+$} $net]} {
                fail argument "the net '$net' cannot be measured by name"
            }
            if {$net ne "0"} {
                lappend terms "v(\"$net\")"
            }
        }
        set vector stress_[incr index]
        lappend lines "unlet $vector"
        lappend lines "let $vector = vecmax(abs([join $terms -]))"
        lappend lines "echo \"stress $run $pair \$&$vector\" >> $file"
    }
    return $lines
}

# LOG
proc cocap::stress::read_log {path pairs} {
    if {![file isfile $path]} {
        fail missing "the stress log $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        lassign $words head run first second value
        if {[llength $words] != 5 || $head ne "stress" || ![regexp {^[a-z0-9_]+$} $run]
            || ![number $value] || [set volts [scan $value %g]] < 0 || $volts == Inf} {
            fail log "$path line $number is not a line stress RUN A B VOLTS: $line"
        }
        set pair [list $first $second]
        if {![dict exists $pairs $pair]} {
            fail log "$path line $number: the pair $pair is not one to measure"
        }
        if {[dict exists $values $run $pair]} {
            fail log "$path line $number: the pair $pair is given twice in the run $run"
        }
        dict set values $run $pair $volts
    }
    if {![dict size $values]} {
        fail log "the stress log $path is empty"
    }
    dict for {run measured} $values {
        foreach pair [dict keys $pairs] {
            if {![dict exists $measured $pair]} {
                fail log "$path: the run $run has no value for the pair $pair"
            }
        }
    }
    return $values
}

# WORST PAIR
# The first run, and within it the first pair, wins a tie
proc cocap::stress::worst {values pairs} {
    set worst {}
    dict for {run measured} $values {
        if {[dict size $measured] != [dict size $pairs]} {
            fail log "the run $run has [dict size $measured] pairs, and [dict size $pairs] are measured"
        }
        dict for {pair devices} $pairs {
            if {![dict exists $measured $pair]} {
                fail log "the run $run has no value for the pair $pair"
            }
            set value [dict get $measured $pair]
            if {$worst eq "" || $value > [lindex $worst 0]} {
                set worst [list $value $run $pair $devices]
            }
        }
    }
    if {$worst eq ""} {
        fail log "no stress values"
    }
    return $worst
}
