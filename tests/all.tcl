package require tcltest 2

# Failed cases are noted by name, to be held against the listed misses.
set failed_names {}
rename tcltest::test tcltest::run_test
proc tcltest::test {name args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::run_test $name {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}

namespace import tcltest::*

# Test files run in this interpreter, and the last call of the hook holds the totals.
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set passed 0
set failures 0
proc tcltest::cleanupTestsHook {} {
    set ::passed $tcltest::numTests(Passed)
    set ::failures $tcltest::numTests(Failed)
}

# LISTED MISSES
# A case that fails for a known reason stays in and still runs. It is named in
# tests/listed_misses with its reason, and only an unlisted failure fails the run.
set listed [dict create]
set channel [open [file join [configure -testdir] listed_misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "tests: unreadable line in tests/listed_misses: $line"
        exit 1
    }
    dict set listed $name $reason
}
close $channel

# A test file that stops with an error runs none of its remaining cases, so
# it fails the run whatever the counts say.
set file_errors {}
set file_times {}
rename ::source ::tcltest_source
proc ::source {args} {
    set path [lindex $args end]
    set started [clock milliseconds]
    set status [catch {uplevel 1 [list ::tcltest_source {*}$args]} message options]
    if {[file extension $path] eq ".test"} {
        lappend ::file_times [file tail $path] [expr {([clock milliseconds] - $started) / 1000.0}]
    }
    if {$status} {
        if {[file extension $path] eq ".test"} {
            lappend ::file_errors "[file tail $path]: $message"
        }
        return -options $options $message
    }
}

runAllTests

set misses 0
set unlisted {}
foreach name $failed_names {
    if {[dict exists $listed $name]} {
        incr misses
        puts "tests: listed miss $name: [dict get $listed $name]"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $listed] {
    if {$name ni $failed_names} {
        puts "tests: listed miss $name did not fail in this run"
    }
}
foreach {name seconds} $file_times {
    puts [format "tests: %-22s %6.1f s" $name $seconds]
}
foreach error $file_errors {
    puts "tests: file error in $error"
}
puts "tests: $passed passed, $failures failed ($misses listed misses), [llength $file_errors] file errors"
if {[llength $unlisted] > 0 || $failures != [llength $failed_names] || $passed == 0
        || [llength $file_errors] > 0} {
    exit 1
}
