# Every tests/*.test in one interpreter; the last line is "N passed, N failed"
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]

::tcltest::configure -testdir $here -tmpdir [file join [file dirname $here] build tests]
file mkdir [file join [file dirname $here] build tests]
set passed 0
set failed 0
set crashed 0
# each test file ends with cleanupTests, which resets the counts: add them up first
rename ::tcltest::cleanupTests ::tcltest::cleanupTests_orig
proc ::tcltest::cleanupTests {args} {
    incr ::passed $::tcltest::numTests(Passed)
    incr ::failed $::tcltest::numTests(Failed)
    uplevel 1 ::tcltest::cleanupTests_orig $args
}
foreach f [lsort [glob -directory $here *.test]] {
    if {[catch {source $f} msg]} {
        puts "==== [file tail $f] crashed: $msg"
        incr crashed
    }
}
if {$crashed} {
    puts "$crashed test files crashed"
    incr failed $crashed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
