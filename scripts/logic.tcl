namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable shown 40
}

proc logic::compile {work top rtl} {
    variable root
    set image [file join $work $top.vvp]
    set sources [list $rtl [file join $root model sar_model.sv] [file join $root benches $top.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "logic: no source at $source"
        }
    }
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} message]} {
        error "logic: $top did not compile: $message"
    }
    return $image
}

proc logic::simulate {image log} {
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "logic: [file tail $image] failed, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# Exactly one line "name = count" must be in the log.
proc logic::figure {text name} {
    set values [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $values] == 0} {
        error "logic: $name is missing from the bench log"
    }
    if {[llength $values] > 2} {
        error "logic: $name is printed more than once"
    }
    set value [string trim [lindex $values 1]]
    if {![string is digit -strict $value]} {
        error "logic: $name is not a count: '$value'"
    }
    return [scan $value %d]
}

proc logic::run {work top rtl name} {
    variable shown
    file mkdir $work
    set text [simulate [compile $work $top $rtl] [file join $work $top.log]]
    set count [figure $text $name]
    set failed [regexp -all -inline -line {^FAIL .*$} $text]
    foreach line [lrange $failed 0 [expr {$shown - 1}]] {
        puts "$top: $line"
    }
    return $count
}

proc logic::main {argv} {
    variable root
    if {[llength $argv] > 0} {
        set work [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        error "logic: give a run folder or set SIGNOFF_DIR"
    }
    set rtl [file join $root rtl sar_logic.sv]
    if {[llength $argv] > 1} {
        set rtl [file normalize [lindex $argv 1]]
    }

    set failures [run $work logic_bench $rtl failures]
    set unknown [run $work logic_reset $rtl unknown_outputs]
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
