package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] common.tcl]

set folder [scratch check_wide_metal]
exec $python [file join $root tests cases checks wide_metal_cases.py] $folder

# The wide_metal lines of run.py on the case NAME. run.py exits 1 while
# other rules fail, so its exit code tells nothing here.
proc wide_metal_lines {name} {
    catch {exec $::python [file join $::root checks run.py] [file join $::folder $name.gds] 2>@1} output
    lsearch -all -inline -regexp [split $output \n] {^\S+ +wide_metal }
}

# The status and figure of the line for LAYER wider than WIDTH um in the case
# NAME, and how many wide_metal lines fail in all. The figure is the smallest
# space, or the reason why there is none.
proc wide_metal {name layer width} {
    set lines [wide_metal_lines $name]
    set fails [llength [lsearch -all -regexp $lines {^\S+ +wide_metal +fail }]]
    foreach line $lines {
        if {[regexp "^\\S+ +wide_metal +(\\S+) +$layer wider than $width um over a run above \\S+ um: (.*)\$" \
                $line -> status text]} {
            regexp {^smallest space ([0-9.]+) um} $text -> text
            return [list $status $text $fails]
        }
    }
    return "no line for $layer wider than $width um"
}

# The place of the smallest space for LAYER wider than WIDTH um in the case NAME
proc wide_metal_place {name layer width} {
    foreach line [wide_metal_lines $name] {
        if {[regexp " $layer wider than $width um .* at (\\(\[^)\]+\\))" $line -> place]} {
            return $place
        }
    }
    return "no place for $layer wider than $width um"
}

# LINES
test wide-metal-lines "one line for each layer and class, TopMetal1 without a class" -body {
    set lines [wide_metal_lines metal2_space_0241]
    list [llength $lines] [llength [lsearch -all -regexp $lines {^\S+ +wide_metal +n/a +TopMetal1: }]]
} -result {12 1}

# METAL2 ABOVE 0.39 UM
test wide-metal-metal2-0239 "0.239 um beside a wide Metal2 line over 1.01 um fails" -body {
    wide_metal metal2_space_0239 Metal2 0.39
} -result {fail 0.239 1}

test wide-metal-metal2-0241 "0.241 um beside a wide Metal2 line over 1.01 um passes" -body {
    wide_metal metal2_space_0241 Metal2 0.39
} -result {pass 0.241 0}

test wide-metal-metal2-run-0990 "a run of 0.99 um does not count" -body {
    wide_metal metal2_run_0990 Metal2 0.39
} -result {pass {no parallel run within 3 um} 0}

test wide-metal-metal2-run-1000 "a run of exactly 1 um does not count" -body {
    wide_metal metal2_run_1000 Metal2 0.39
} -result {pass {no parallel run within 3 um} 0}

test wide-metal-metal2-width-0390 "a line of exactly 0.39 um is not wide" -body {
    wide_metal metal2_width_0390 Metal2 0.39
} -result {pass {no wide line} 0}

test wide-metal-metal2-width-0391 "a line of 0.391 um is wide" -body {
    wide_metal metal2_width_0391 Metal2 0.39
} -result {fail 0.220 1}

# METAL1 ABOVE 0.3 UM
test wide-metal-metal1-0219 "0.219 um beside a wide Metal1 line fails" -body {
    wide_metal metal1_space_0219 Metal1 0.3
} -result {fail 0.219 1}

test wide-metal-metal1-0221 "0.221 um beside a wide Metal1 line passes" -body {
    wide_metal metal1_space_0221 Metal1 0.3
} -result {pass 0.221 0}

test wide-metal-metal1-width-0300 "a Metal1 line of exactly 0.3 um is not wide" -body {
    wide_metal metal1_width_0300 Metal1 0.3
} -result {pass {no wide line} 0}

# METAL3 ABOVE 10 UM
test wide-metal-metal3-0590 "0.59 um beside a 10.01 um line over 10.01 um fails the 0.6 um class only" -body {
    list [wide_metal metal3_space_0590 Metal3 10] [wide_metal metal3_space_0590 Metal3 0.39]
} -result {{fail 0.590 1} {pass 0.590 1}}

test wide-metal-metal3-0610 "0.61 um beside a 10.01 um line over 10.01 um passes" -body {
    wide_metal metal3_space_0610 Metal3 10
} -result {pass 0.610 0}

test wide-metal-metal3-run-1000 "a run of exactly 10 um does not count in the 0.6 um class" -body {
    wide_metal metal3_run_1000 Metal3 10
} -result {pass {no parallel run within 5 um} 0}

test wide-metal-metal3-width-1000 "a line of exactly 10 um is not wide in the 0.6 um class" -body {
    wide_metal metal3_width_1000 Metal3 10
} -result {pass {no wide line} 0}

test wide-metal-metal3-step "a plate's edge inside the metal where it narrows is no space" -body {
    list [wide_metal metal3_step Metal3 10] [wide_metal metal3_step Metal3 0.39]
} -result {{pass {no parallel run within 5 um} 0} {pass 0.250 0}}

# TOPMETAL2 ABOVE 5 UM
test wide-metal-topmetal2-4990 "4.99 um beside a wide TopMetal2 line over 50.01 um fails" -body {
    wide_metal topmetal2_space_4990 TopMetal2 5
} -result {fail 4.990 1}

test wide-metal-topmetal2-5010 "5.01 um beside a wide TopMetal2 line over 50.01 um passes" -body {
    wide_metal topmetal2_space_5010 TopMetal2 5
} -result {pass 5.010 0}

test wide-metal-topmetal2-run-5000 "a TopMetal2 run of exactly 50 um does not count" -body {
    wide_metal topmetal2_run_5000 TopMetal2 5
} -result {pass {no parallel run within 20 um} 0}

test wide-metal-topmetal2-width-5000 "a TopMetal2 line of exactly 5 um is not wide" -body {
    wide_metal topmetal2_width_5000 TopMetal2 5
} -result {pass {no wide line} 0}

# TWO NEIGHBOURS
test wide-metal-pair-near-left "of 0.25 and 0.30 um, the 0.25 um drawn first on the left is the smallest" -body {
    list {*}[wide_metal pair_near_left Metal2 0.39] [wide_metal_place pair_near_left Metal2 0.39]
} -result {pass 0.250 0 {(0.000, 2.000)}}

test wide-metal-pair-near-right "of 0.30 and 0.25 um, the 0.25 um drawn last on the right is the smallest" -body {
    list {*}[wide_metal pair_near_right Metal2 0.39] [wide_metal_place pair_near_right Metal2 0.39]
} -result {pass 0.250 0 {(0.500, 2.000)}}

# NOTCH
# By hand, the notch lies between the left arm's inner edge at x = 0.500 um
# and the right arm's inner edge at x = 0.730 um, so the space is
# 0.730 - 0.500 = 0.230 um. Its run is 3.000 - 0.500 = 2.500 um, whose
# middle is at y = 1.750 um on the left arm's edge.
test wide-metal-notch "a notch in one polygon measures 0.230 um by hand" -body {
    lassign [wide_metal notch Metal2 0.39] status figure fails
    list $status $fails [expr {abs($figure - (0.730 - 0.500)) <= 0.001}] \
        [wide_metal_place notch Metal2 0.39]
} -result {fail 1 1 {(0.500, 1.750)}}

cleanupTests
