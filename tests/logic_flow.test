package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow sar_logic.tcl]
set cases [file join $root tests cases]
set folder [file join $root build tests logic_flow]

# A run folder holding the two metric files as the flow writes them.
proc run_folder {name route report} {
    global cases folder
    set work [file join $folder $name]
    set logs [file join $work logs sky130hd sar_logic base]
    file delete -force $work
    file mkdir $logs
    if {$route ne ""} {
        file copy [file join $cases $route] [file join $logs 5_2_route.json]
    }
    if {$report ne ""} {
        file copy [file join $cases $report] [file join $logs 6_report.json]
    }
    return $work
}

# METRICS
test route-count {the final violation count is read, not an iteration's} -body {
    flow::metric [file join $cases logic_flow_route.json] detailedroute__route__drc_errors
} -result 3

test negative-hold {a negative hold slack keeps its sign} -body {
    flow::metric [file join $cases logic_flow_report.json] finish__timing__hold__ws
} -result -0.0865796

test metric-missing {a missing metric fails and names it} -body {
    flow::metric [file join $cases logic_flow_missing.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*finish__timing__setup__ws is missing*}

test metric-garbled {a metric that is no number fails} -body {
    flow::metric [file join $cases logic_flow_garbled.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*not a number*}

test metric-truncated {a truncated metrics file fails} -body {
    flow::metric [file join $cases logic_flow_truncated.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*expecting*}

test metric-absent {a missing metrics file fails} -body {
    flow::metric [file join $cases no_such_report.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*no flow metrics*}

# FIGURES
test figures {a finished run gives all three figures} -body {
    set figures [flow::figures [run_folder complete logic_flow_route.json logic_flow_report.json]]
    list [dict get $figures route_violations] [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {3 0.357513 -0.0865796}

test figures-unconstrained {a slack beyond the period fails} -body {
    flow::figures [run_folder unconstrained logic_flow_route.json logic_flow_unconstrained.json]
} -returnCodes error -match glob -result {*no path was timed*}

test figures-fraction {a violation count that is no integer fails} -body {
    flow::figures [run_folder fraction logic_flow_fraction.json logic_flow_report.json]
} -returnCodes error -match glob -result {*no count*}

test figures-no-report {a run without its final report fails} -body {
    flow::figures [run_folder unreported logic_flow_route.json ""]
} -returnCodes error -match glob -result {*no flow metrics*}

test figures-no-route {a run without its route metrics fails} -body {
    flow::figures [run_folder unrouted "" logic_flow_report.json]
} -returnCodes error -match glob -result {*no flow metrics*}

# SCRIPT
test script-no-flow {the script exits non-zero without FLOW_HOME} -body {
    set status [catch {exec env -u FLOW_HOME tclsh [file join $root flow sar_logic.tcl] \
        [file join $folder no_flow]} message]
    list $status [string match {*FLOW_HOME is not set*} $message]
} -result {1 1}

cleanupTests
