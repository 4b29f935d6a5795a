package require tcltest 2
namespace import tcltest::*

# Test files run in this interpreter, and the last call of the hook holds the totals.
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set passed 0
set failures 0
proc tcltest::cleanupTestsHook {} {
    set ::passed $tcltest::numTests(Passed)
    set ::failures $tcltest::numTests(Failed)
}
runAllTests
puts "tests: $passed passed, $failures failed"
if {$failures > 0 || $passed == 0} {
    exit 1
}
