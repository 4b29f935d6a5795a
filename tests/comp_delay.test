package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases comparator_slip.tcl]
set folder [file join $root build tests comp_delay]
set benches [file join $root benches]
set logs [dict create]

# SLIPS AND RUNS
proc prepare {} {
    global folder benches logs
    file delete -force $folder
    file mkdir $folder
    set nominal [slip::copy_netlists [file join $folder netlists_nominal]]

    # Both gates of the intermediate pair at VDD, so F never reaches the latch.
    set cut [slip::copy_netlists [file join $folder netlists_cut]]
    slip::edit [file join $cut comparator.spice] {^(XMK1\s+\S+\s+)\S+} {\1VDD}
    slip::edit [file join $cut comparator.spice] {^(XMK2\s+\S+\s+)\S+} {\1VDD}

    set swapped [slip::copy_netlists [file join $folder netlists_swapped]]
    slip::edit [file join $swapped comparator.spice] \
        {^(\.subckt\s+comparator\s.*)\mOUTP\s+OUTN\M} {\1OUTN OUTP}

    set logs [slip::simulate $folder [list \
        [list zero comp_delay $nominal $benches {vin=0}] \
        [list cut comp_delay $cut $benches {}] \
        [list swapped comp_delay $swapped $benches {}] \
        [list one_mv comp_delay $nominal $benches {vin=1m}] \
        [list tenth_mv comp_delay $nominal $benches {vin=0.1m}] \
        [list hundredth_mv comp_delay $nominal $benches {vin=0.01m}]]]
    lsort [dict keys $logs]
}

proc value {name figure} {
    set value [slip::figure [dict get $::logs $name] $figure]
    if {$value eq ""} {
        error "comp_delay printed no $figure in run $name"
    }
    return $value
}

# A run counts as giving no figure only if the bench reached its check of
# the decisions and said which one failed.
proc no_figure {name} {
    set log [dict get $::logs $name]
    list [expr {[slip::figure $log t_fall] ne ""}] \
        [regexp {wrong or unsettled decision} $log] \
        [slip::figure $log decision_ns]
}

test runs {every run of the bench finished with a log} -body {
    prepare
} -result {cut hundredth_mv one_mv swapped tenth_mv zero}

# NO FIGURE
test zero-input {no figure at 0 mV} -body {
    no_figure zero
} -result {1 1 {}}

test cut-pair {no figure with the intermediate pair cut} -body {
    no_figure cut
} -result {1 1 {}}

test swapped-outputs {no figure with OUTP and OUTN swapped} -body {
    no_figure swapped
} -result {1 1 {}}

# TIMING OF THE FIGURE
# CLK1 follows the 5 ns source edge through the gate and buffer, and stays
# high for the 31.25 ns of the clock's high phase.
test clock-edges {timing starts at the rising CLK1 edge and the check falls at its falling edge} -body {
    set rise [value one_mv t_rise]
    set fall [value one_mv t_fall]
    list [expr {$rise > 5e-9 && $rise < 7e-9}] [expr {abs($fall - $rise - 31.25e-9) < 1e-9}]
} -result {1 1}

test figure-arithmetic {decision_ns is the later copy's edge to output, in ns} -body {
    set positive [expr {(([value one_mv t_q_pos] - [value one_mv t_rise]) * 1e9)}]
    set negative [expr {(([value one_mv t_q_neg] - [value one_mv t_rise_neg]) * 1e9)}]
    list [expr {abs([value one_mv decision_pos_ns] - $positive) < 1e-3}] \
        [expr {abs([value one_mv decision_neg_ns] - $negative) < 1e-3}] \
        [expr {abs([value one_mv decision_ns] - max($positive, $negative)) < 1e-3}]
} -result {1 1 1}

# REGENERATION
# Each decade less input adds tau ln 10 of regeneration, so the two decades
# below 1 mV add about the same time, and that time is a plausible latch.
test tenth-slower {0.1 mV decides later than 1 mV} -body {
    expr {[value tenth_mv decision_ns] > [value one_mv decision_ns]}
} -result 1

test decades-alike {the decades from 1 mV to 0.1 mV and from 0.1 mV to 0.01 mV add the same time within 30%} -body {
    set first [expr {[value tenth_mv decision_ns] - [value one_mv decision_ns]}]
    set second [expr {[value hundredth_mv decision_ns] - [value tenth_mv decision_ns]}]
    expr {$first > 0 && $second > 0 && abs($second / $first - 1.0) < 0.3}
} -result 1

test latch-tau {the time per decade is tau ln 10 for a tau from 10 ps to 300 ps} -body {
    set tau [expr {([value tenth_mv decision_ns] - [value one_mv decision_ns]) / log(10.0)}]
    expr {$tau > 0.01 && $tau < 0.3}
} -result 1

cleanupTests
