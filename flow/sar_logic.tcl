package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable platform sky130hd
    variable design sar_logic
    variable period 62.5
}

proc flow::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc flow::read_file {path what} {
    if {![file readable $path]} {
        error "flow: no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::configure {work} {
    variable root
    variable platform
    variable design
    set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

    # The kit has no Liberty at 1.71 V or 1.89 V, so the slowest and fastest
    # views (1.60 V and 1.95 V, both at -40 C) stand in for the range's ends.
    write_file [file join $work config.mk] [join [list \
        "# Written by flow/sar_logic.tcl" \
        "export DESIGN_NAME = $design" \
        "export DESIGN_NICKNAME = $design" \
        "export PLATFORM = $platform" \
        "export VERILOG_FILES = [file join $root rtl sar_logic.sv]" \
        "export SDC_FILE = [file join $root flow sar_logic.sdc]" \
        "export LOGIC_SDC = [file join $root flow sar_logic.sdc]" \
        "export SYNTH_HDL_FRONTEND = slang" \
        "export CORE_UTILIZATION = 30" \
        "export PLACE_DENSITY = 0.55" \
        "export CORNERS = slow fast" \
        "export SLOW_LIB_FILES = [file join $libraries sky130_fd_sc_hd__ss_n40C_1v60.lib]" \
        "export FAST_LIB_FILES = [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]" \
        "export SETUP_SLACK_MARGIN = 0.3" \
        "export HOLD_SLACK_MARGIN = 0.1" \
        "export SKIP_CTS_REPAIR_TIMING = 1" \
        "export POST_CTS_TCL = [file join $work post_cts.tcl]" \
        "export NUM_CORES = 2" \
        ""] \n]

    # Timing is repaired once the tree is built, with the clock propagated.
    # The flow has unset SDC_FILE by then, so the SDC comes in as LOGIC_SDC.
    write_file [file join $work post_cts.tcl] [join [list \
        "# Written by flow/sar_logic.tcl" \
        "set ::clock_tree_built 1" \
        "source \$::env(LOGIC_SDC)" \
        "repair_timing_helper" \
        "detailed_placement" \
        ""] \n]
}

proc flow::run {work} {
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work finish]
    if {[catch {exec {*}$command > [file join $work flow.log] 2>@1}]} {
        error "flow: the OpenROAD flow failed, see [file join $work flow.log]"
    }
}

proc flow::metric {path key} {
    set metrics [json::json2dict [read_file $path "flow metrics"]]
    if {![dict exists $metrics $key]} {
        error "flow: $key is missing from $path"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "flow: $key is not a number in $path: '$value'"
    }
    return $value
}

proc flow::figures {work} {
    variable platform
    variable design
    variable period
    set logs [file join $work logs $platform $design base]

    set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    if {![string is integer -strict $violations] || $violations < 0} {
        error "flow: the route's violations are no count: '$violations'"
    }
    set figures [dict create route_violations $violations]

    # With no constrained path the timer reports a slack far beyond the period.
    foreach {name key} {setup_slack_ns finish__timing__setup__ws hold_slack_ns finish__timing__hold__ws} {
        set slack [metric [file join $logs 6_report.json] $key]
        if {abs($slack) >= $period} {
            error "flow: $key is $slack ns, so no path was timed"
        }
        dict set figures $name $slack
    }
    return $figures
}

proc flow::main {argv} {
    if {[llength $argv] > 0} {
        set work [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        error "flow: give a run folder or set SIGNOFF_DIR"
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "flow: $name is not set"
        }
    }
    set work [file normalize $work]
    file mkdir $work

    configure $work
    run $work
    set figures [figures $work]
    puts "route_violations = [dict get $figures route_violations]"
    foreach name {setup_slack_ns hold_slack_ns} {
        puts [format "%s = %.3f" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
