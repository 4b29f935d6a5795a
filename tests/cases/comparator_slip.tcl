namespace eval slip {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable config [file join $root tests cases comparator_slip.toml]
    variable parallel 2    ;# TEST_JOBS, where set, overrides it
    variable outcomes [dict create]
}

# NETLIST COPIES
# Every cell netlist from build/spice, so a test copy differs from the
# converter's only by the slip made afterwards.
proc slip::copy_netlists {folder} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set netlists [glob -nocomplain -directory [file join $root build spice] *.spice]
    if {[llength $netlists] == 0} {
        error "slip: no netlists in build/spice, run make first"
    }
    foreach netlist $netlists {
        file copy $netlist $folder
    }
    return $folder
}

# Replaces the one match of pattern in the file, and fails on none or several,
# so a renamed device never leaves the copy unchanged.
proc slip::edit {path pattern replacement} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "slip: '$pattern' matches $count times in $path, not once"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# RUNS
# Each job is {name bench netlists benches at}, with at a list of --at
# settings. Jobs run nominal at tt, two at a time, and the result is a dict of
# each job's run.log text.
proc slip::simulate {folder jobs} {
    variable root
    variable config
    variable parallel
    global env
    if {[info exists env(TEST_JOBS)]} {
        if {![string is integer -strict $env(TEST_JOBS)] || $env(TEST_JOBS) < 1} {
            error "slip: TEST_JOBS is '$env(TEST_JOBS)', not a count of runs"
        }
        set parallel $env(TEST_JOBS)
    }
    cd $root
    set logs [dict create]
    for {set first 0} {$first < [llength $jobs]} {incr first $parallel} {
        set running {}
        foreach job [lrange $jobs $first [expr {$first + $parallel - 1}]] {
            lassign $job name bench netlists benches at
            set out [file join $folder run_$name]
            set command [list signoff sim $config $bench --corner tt --samples 0 -j 1 \
                -D netlists=$netlists -D benches=$benches --out $out]
            foreach setting $at {
                lappend command --at $setting
            }
            set channel [open "|$command 2>@1" r]
            lappend running $name $bench $out $channel
        }
        foreach {name bench out channel} $running {
            set output [read $channel]
            set status [catch {close $channel}]
            dict set slip::outcomes $name [list $status $output]
            set summary [open [file join $folder $name.txt] w]
            puts -nonewline $summary $output
            close $summary
            set found [glob -nocomplain [file join $out spec $bench * run.log]]
            if {[llength $found] != 1} {
                error "slip: run $name left no single run.log, see [file join $folder $name.txt]"
            }
            set channel [open [lindex $found 0] r]
            dict set logs $name [read $channel]
            close $channel
        }
    }
    return $logs
}

# True when signoff sim exited non-zero or named the run as failed, so a
# case that must fail is told apart from one that merely printed nothing.
proc slip::failed {name} {
    variable outcomes
    if {![dict exists $outcomes $name]} {
        error "slip: no run named $name"
    }
    lassign [dict get $outcomes $name] status output
    expr {$status != 0 || [regexp -nocase {\m(error|failed|void)\M} $output]}
}

# MEASURE DECKS
# A bench's own measure section on a case circuit with a known answer: the
# case file, then the bench's lines for the listed instances, then the bench
# from its first .tran or .control line to the end. The deck keeps the
# bench's name in a folder of its own, for -D benches.
proc slip::measure_deck {folder bench case {instances {}}} {
    variable root
    set channel [open [file join $root tests cases $case] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $root benches $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel

    set kept {}
    set taking 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\+} $line]} {
            if {$taking} {
                lappend kept $line
            }
            continue
        }
        regexp {^\S*} $line word
        set taking [expr {[lsearch -exact -nocase $instances $word] >= 0}]
        if {$taking} {
            lappend kept $line
        }
    }
    set found [llength [lsearch -all -regexp $kept {^[^+]}]]
    if {$found != [llength $instances]} {
        error "slip: $bench has $found of the instances $instances"
    }
    set start [lsearch -regexp -nocase $lines {^\.(tran|control)\M}]
    if {$start < 0} {
        error "slip: $bench has no .tran or .control line"
    }

    file mkdir $folder
    set channel [open [file join $folder $bench.sp] w]
    puts $channel [string trimright $text \n]
    puts $channel ""
    foreach line $kept {
        puts $channel $line
    }
    puts $channel [join [lrange $lines $start end] \n]
    close $channel
    return $folder
}

# The number printed as "name = number" in a run log, or "" when none was.
proc slip::figure {log name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]} {
        if {![string is double -strict $value]} {
            error "slip: $name is not a number: '$value'"
        }
        return $value
    }
    return ""
}
