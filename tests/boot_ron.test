package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases comparator_slip.tcl]
set folder [file join $root build tests boot_ron]
set netlists [file join $root build spice]
set logs [dict create]

# RUNS
# The bench's measure and sources on resistors of known value in place of
# the switches (tests/cases/boot_ron_resistor.sp), and two short runs of the
# real switches on the first level (tests/cases/boot_ron_current.sp). The
# bench itself runs in signoff alone.
proc prepare {} {
    global folder netlists logs
    file delete -force $folder
    set resistors [slip::measure_deck [file join $folder benches_resistors] boot_ron \
        boot_ron_resistor.sp {VSP VSN RSP RSN}]
    read_meters $resistors
    set device [slip::measure_deck [file join $folder benches_device] boot_ron \
        boot_ron_current.sp {VDD VCM VCK RCK VSP VSN RSP RSN VREFP}]
    shorten $device
    set meters [slip::measure_deck [file join $folder benches_meters] boot_ron \
        boot_ron_current.sp {VDD VCM VCK RCK VSP VSN RSP RSN VREFP}]
    shorten $meters
    read_meters $meters
    set jobs [list [list device boot_ron $netlists $device {}] \
        [list meters boot_ron $netlists $meters {}]]
    foreach {name at} {
        flat {}
        high_p {r0_p=400 r0_n=150 boot_n=1.6}
        high_n {r0_p=150 r0_n=400 boot_p=1.6}
        rising {r0_p=100 r1_p=200 r0_n=150 droop_p=0.5}
        falling {r0_p=400 r1_p=-200 r0_n=150 droop_n=0.5}
        open {r0_n=1e12}
    } {
        lappend jobs [list $name boot_ron $netlists $resistors $at]
    }
    set logs [slip::simulate $folder $jobs]
    llength [dict keys $logs]
}

# Replaces every match of pattern in the deck's copy of the bench, and fails
# on none, so a renamed line never leaves the copy unchanged.
proc substitute {benches pattern replacement} {
    set path [file join $benches boot_ron.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regsub -all -line -- $pattern $text $replacement text] == 0} {
        error "boot_ron.test: '$pattern' matches nothing in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Drain current of MS read on the 0 V meter at the switch's output
proc read_meters {benches} {
    substitute $benches {@m\.xcore\.xsample_([^.\s]+)\.xms\.msky130_fd_pr__nfet_01v8\[id\]} \
        {i(v.xcore.vmeter_\1)}
}

# First level only
proc shorten {benches} {
    substitute $benches {^tran (\S+) \S+$} {tran \1 350n}
    substitute $benches {^while k < \d+$} {while k < 1}
}

proc figures {name} {
    set log [dict get $::logs $name]
    set values {}
    foreach figure {ron_max_ohm ron_min_ohm ron_spread_ohm vboot_min_v} {
        set value [slip::figure $log $figure]
        if {$value eq ""} {
            error "boot_ron printed no $figure in run $name"
        }
        lappend values $value
    }
    return $values
}

# Each figure within its tolerance of the expected one.
proc compare {name expected tolerances} {
    lmap value [figures $name] target $expected tolerance $tolerances {
        expr {abs($value - $target) <= $tolerance}
    }
}

test runs {every run finished with a log} -body {
    prepare
} -result 8

# KNOWN RESISTORS
test flat {300 ohm on both sides reads 300 ohm with no spread} -body {
    compare flat {300 300 0 1.7} {0.1 0.1 0.1 0.001}
} -result {1 1 1 1}

# WORST IN BOTH ORDERS
test high-p {400 ohm on P and 150 ohm on N read 400 and 150, and the lower N boost is the minimum} -body {
    compare high_p {400 150 250 1.6} {0.1 0.1 0.2 0.001}
} -result {1 1 1 1}

test high-n {150 ohm on P and 400 ohm on N read the same, and the lower P boost is the minimum} -body {
    compare high_n {400 150 250 1.6} {0.1 0.1 0.2 0.001}
} -result {1 1 1 1}

# A resistance of 100 ohm plus 200 ohm per volt, read at a drain near 1.506 V
# on the last level (late) or near 0.306 V on the first (early).
test rising-late {a resistance that rises with the input peaks on the last level} -body {
    compare rising {401.2 150 251.2 1.2} {1.5 0.1 1.5 0.001}
} -result {1 1 1 1}

test falling-early {a resistance that falls with the input peaks on the first level} -body {
    compare falling {338.8 98.8 240 1.2} {1.5 1.5 2.0 0.001}
} -result {1 1 1 1}

# NO CURRENT
test open-switch {an open switch on one side fails the run} -body {
    list [slip::failed open] [regexp {no charging current} [dict get $logs open]]
} -result {1 1}

# CURRENT READING
# The first level puts P at the bottom of the range and N at the top, so the
# minimum is P's on-resistance and the maximum N's. The drain current of MS
# and the current out of VOUT differ only by the charging of MS's own drain
# and gate capacitance, about 0.2% at tt.
test current-reading {the drain current of MS reads as the meter at its output within 1%} -body {
    lmap read [lrange [figures device] 0 1] metered [lrange [figures meters] 0 1] {
        expr {$metered > 0 && abs($read - $metered) <= 0.01 * $metered}
    }
} -result {1 1}

cleanupTests
