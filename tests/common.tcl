set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run a command and return its exit code and its last output line
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    set lines [split [string trim $output] \n]
    set lines [lsearch -all -inline -not -exact $lines "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

proc write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

proc read_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# LISTED MISSES
# A known miss runs like a test and prints its result, but counts neither
# for nor against the run. The notes that explain each miss list it.
proc miss {name description body expected} {
    set code [catch {uplevel 1 $body} result]
    if {!$code && $result eq $expected} {
        puts "listed miss $name now passes: $description"
    } else {
        puts "listed miss $name: $description: got [list $result], want [list $expected]"
    }
}
