package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases comparator_slip.tcl]
set folder [file join $root build tests cdac_settle]
set netlists [file join $root build spice]
set benches [file join $root benches]
set logs [dict create]
set band [expr {0.25 * 2.4 / 1024}]

# RUNS
# One run of the bench, then the bench's measure on an RC plate with known
# steps (tests/cases/cdac_settle_plate.sp).
proc prepare {} {
    global folder netlists benches logs
    file delete -force $folder
    set plate [slip::measure_deck [file join $folder benches_plate] cdac_settle cdac_settle_plate.sp]
    set jobs [list [list bench cdac_settle $netlists $benches {}]]
    foreach {name at} {
        plate {}
        slow_dn {tau_up=1n tau_dn=2n}
        double_step {step_up=0.58}
        delayed {delay_up=3n}
        creep {creep=1m}
        unsettled {tau_up=30n}
        small_step {step_up=0.1}
        wrong_way {step_up=-0.29}
        no_edge {up_high=0}
    } {
        lappend jobs [list $name cdac_settle $netlists $plate $at]
    }
    set logs [slip::simulate $folder $jobs]
    llength [dict keys $logs]
}

proc value {name figure} {
    set value [slip::figure [dict get $::logs $name] $figure]
    if {$value eq ""} {
        error "cdac_settle printed no $figure in run $name"
    }
    return $value
}

# tau ln(step / 0.25 LSB) in ns. The measure takes the last sample outside
# the band on its 20 ps grid, so it may read up to 20 ps early.
proc expected {tau step} {
    expr {$tau * log($step / $::band)}
}

proc near {value target} {
    expr {$value <= $target + 0.005 && $value >= $target - 0.03}
}

test runs {every run finished with a log} -body {
    prepare
} -result 10

# KNOWN ANSWERS
test plate-up {a 290 mV up step of 2 ns settles in 2 ln(290 mV / 0.25 LSB) ns} -body {
    list [near [value plate settle_up_ns] [expected 2 0.29]] [format %.0f [value plate step_up_mv]]
} -result {1 290}

test plate-down {a 290 mV down step of 1 ns settles in half that} -body {
    list [near [value plate settle_dn_ns] [expected 1 0.29]] [format %.0f [value plate step_dn_mv]]
} -result {1 290}

test double-step {twice the step adds tau ln 2, so the band is absolute} -body {
    near [value double_step settle_up_ns] [expected 2 0.58]
} -result 1

test from-control-edge {a plate that moves 3 ns after UP8 reads 3 ns more} -body {
    near [value delayed settle_up_ns] [expr {3 + [expected 2 0.29]}]
} -result 1

test late-creep {a 1 mV creep at 90 ns counts, up to its own settling} -body {
    near [value creep settle_up_ns] [expr {90 - 20.5 + [expected 2 0.001]}]
} -result 1

# WORST IN BOTH ORDERS
test worst-up {the slower up step is the figure} -body {
    expr {[value plate settle_ns] == [value plate settle_up_ns] && [value plate settle_ns] > [value plate settle_dn_ns]}
} -result 1

test worst-down {the slower down step is the figure} -body {
    list [near [value slow_dn settle_dn_ns] [expected 2 0.29]] \
        [expr {[value slow_dn settle_ns] == [value slow_dn settle_dn_ns]}]
} -result {1 1}

# NO FIGURE
proc no_figure {name} {
    set log [dict get $::logs $name]
    list [slip::figure $log settle_up_ns] [slip::figure $log settle_ns] \
        [regexp {settle_up: no figure} $log] [expr {[slip::figure $log settle_dn_ns] ne ""}]
}

test unsettled {a 30 ns step still moving at the end of its window gives no figure} -body {
    no_figure unsettled
} -result {{} {} 1 1}

test small-step {a 100 mV step, the switch never having moved the plate, gives no figure} -body {
    no_figure small_step
} -result {{} {} 1 1}

test wrong-way {a plate that moves down on UP8 gives no figure} -body {
    no_figure wrong_way
} -result {{} {} 1 1}

test no-edge {an UP8 that never rises gives no figure} -body {
    no_figure no_edge
} -result {{} {} 1 1}

# BENCH
# The 256-unit group moves the plate by 0.6 V times 256 of 513 units, less
# the share of the top-plate parasitic. The array alone gives 299.4 mV.
test bench-step {the bench's steps are 0.6 V times 256 of 513 units, less up to 10%} -body {
    lmap figure {step_up_mv step_dn_mv} {
        set step [value bench $figure]
        expr {$step > 270 && $step < 299.4}
    }
} -result {1 1}

test bench-figure {the bench's figure is the larger of its two settling times} -body {
    set up [value bench settle_up_ns]
    set down [value bench settle_dn_ns]
    list [expr {[value bench settle_ns] == max($up, $down)}] [expr {min($up, $down) > 0}]
} -result {1 1}

cleanupTests
