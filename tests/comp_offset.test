package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases comparator_slip.tcl]
set folder [file join $root build tests comp_offset]
set benches [file join $root benches]
set logs [dict create]

# SLIPS
# A DC source between INP and the gate of M1, no mismatch. A gate held above
# INP acts as a larger input, so the search reads the shift with its sign
# reversed.
set shift_mv 2.0

proc shifted {name shift} {
    set netlists [slip::copy_netlists [file join $::folder netlists_$name]]
    slip::edit [file join $netlists comparator.spice] {^(XM1\s+\S+\s+)(\S+)} \
        "vshift gate_shifted \\2 $shift\n\\1gate_shifted"
    return $netlists
}

proc prepare {} {
    global folder benches logs shift_mv
    file delete -force $folder
    file mkdir $folder
    set nominal [slip::copy_netlists [file join $folder netlists_nominal]]
    set raised [shifted raised ${shift_mv}m]
    set lowered [shifted lowered -${shift_mv}m]

    # A copy of the bench with 1 mV taken off the positive input source, so
    # the comparator needs 1 mV more to trip.
    set offset_benches [file join $folder benches_offset]
    file mkdir $offset_benches
    file copy [file join $benches comp_offset.sp] [file join $benches comp_delay.sp] $offset_benches
    slip::edit [file join $offset_benches comp_offset.sp] \
        {^(xstage\s+\S+\s+\S+\s+\S+\s+\S+\s+)inp_src\M} \
        "voffset inp_src inp_offset 1m\n\\1inp_offset"

    # 40 mV is beyond the search's +-30 mV.
    set wide [shifted wide 40m]

    set logs [slip::simulate $folder [list \
        [list nominal comp_offset $nominal $benches {}] \
        [list raised comp_offset $raised $benches {}] \
        [list lowered comp_offset $lowered $benches {}] \
        [list input comp_offset $nominal $offset_benches {}] \
        [list wide comp_offset $wide $benches {}]]]
    lsort [dict keys $logs]
}

proc offset {name} {
    set value [slip::figure [dict get $::logs $name] offset_mv]
    if {$value eq ""} {
        error "comp_offset gave no offset_mv in run $name"
    }
    return $value
}

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# Two readings each within half of the last 15 uV step.
set tolerance 0.03

test runs {every run of the bench finished with a log} -body {
    prepare
} -result {input lowered nominal raised wide}

# PLANTED GATE SHIFT
test nominal-small {the nominal comparator without mismatch reads under 0.1 mV} -body {
    within [offset nominal] 0 0.1
} -result 1

test gate-raised {a gate 2 mV above INP reads -2 mV} -body {
    within [expr {[offset raised] - [offset nominal]}] -$shift_mv $tolerance
} -result 1

test gate-lowered {a gate 2 mV below INP reads +2 mV} -body {
    within [expr {[offset lowered] - [offset nominal]}] $shift_mv $tolerance
} -result 1

test gate-symmetric {the two shifts read opposite and equal} -body {
    within [expr {[offset raised] + [offset lowered] - 2 * [offset nominal]}] 0 $tolerance
} -result 1

# INPUT PATH
test input-offset {1 mV off the positive input source, through 200 ohm and the sampling switch, reads +1 mV} -body {
    within [expr {[offset input] - [offset nominal]}] 1.0 $tolerance
} -result 1

# SEARCH
# Every decision is logged as "comp_offset: step N at INPUT V decided 0 or 1".
proc decisions {name} {
    set found {}
    foreach {- input decided} [regexp -all -inline -line \
            {^comp_offset: step \d+ at (\S+) V decided ([01])\s*$} [dict get $::logs $name]] {
        lappend found $input $decided
    }
    return $found
}

test confirming-pair {the figure is the middle of a low and a high decision at most 15 uV apart} -body {
    lmap name {nominal raised lowered input} {
        set low -1
        set high 1
        foreach {input decided} [decisions $name] {
            if {$decided} {
                set high [expr {min($high, $input)}]
            } else {
                set low [expr {max($low, $input)}]
            }
        }
        list [expr {$high > $low && $high - $low <= 15.2e-6}] \
            [within [offset $name] [expr {($low + $high) / 2 * 1e3}] 1e-6]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test few-decisions {each search takes 2 to 8 decisions} -body {
    lmap name {nominal raised lowered input} {
        set count [expr {[llength [decisions $name]] / 2}]
        expr {$count >= 2 && $count <= 8}
    }
} -result {1 1 1 1}

test out-of-range {a gate 40 mV off, beyond the search range, fails with no figure} -body {
    list [slip::failed wide] [slip::figure [dict get $logs wide] offset_mv]
} -result {1 {}}

cleanupTests
