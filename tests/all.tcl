package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# COUNT THE RESULTS
# In one process the counts add up over the files, so the last cleanup holds
# the totals. They are printed as the one line that CI reads, and a failure
# exits 1, which runAllTests does not do.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total_passed $numTests(Passed)
    set ::total_failed $numTests(Failed)
}
set total_passed 0
set total_failed 0

# COUNT FILES THAT STOP
# runAllTests prints an error in a test file's own code and goes on, so
# such a file is counted here as one failure.
set file_errors 0
rename ::source ::tcltest_source
proc ::source {args} {
    if {[catch {uplevel 1 [list ::tcltest_source {*}$args]} message options]} {
        if {[string match *.test [lindex $args end]]} {
            incr ::file_errors
        }
        return -options $options $message
    }
}

runAllTests

incr total_failed $file_errors
puts "tests: $total_passed passed, $total_failed failed"
exit [expr {$total_failed > 0 || $total_passed == 0}]
