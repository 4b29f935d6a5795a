package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases comparator_slip.tcl]
set folder [file join $root build tests tracking]
set netlists [file join $root build spice]
set benches [file join $root benches]
set logs [dict create]
set band 0.234e-3
set sample_edge 300.5e-9

# RUNS
# Two runs of the bench with a long source resistance, where the source and
# the array set the tail, then the bench's measure on RC plates of known
# time constant (tests/cases/tracking_plates.sp).
proc prepare {} {
    global folder netlists benches logs
    file delete -force $folder
    set plates [slip::measure_deck [file join $folder benches_plates] tracking tracking_plates.sp]
    set jobs [list \
        [list source_3k tracking $netlists $benches {rsource=3k}] \
        [list source_6k tracking $netlists $benches {rsource=6k}]]
    foreach {name at} {
        plates {}
        slow {tau_p=20n tau_n=20n}
        slow_p {tau_p=30n}
        slow_n {tau_n=30n}
        late_step {step_at=320.5n}
        bump {bump=0.05}
        offset {final_p=0.3006}
        reversed {start_p=0.9 start_n=0.9 final_p=1.5 final_n=0.3}
        no_sample {sample_high=0}
    } {
        lappend jobs [list $name tracking $netlists $plates $at]
    }
    set logs [slip::simulate $folder $jobs]
    llength [dict keys $logs]
}

proc value {name} {
    set value [slip::figure [dict get $::logs $name] tracking_ns]
    if {$value eq ""} {
        error "tracking printed no tracking_ns in run $name"
    }
    return $value
}

# A plate of the case deck: an RC step from start to final at step_at, and
# on the N side a bump of 2 ns at 400.5 ns.
proc plate {time start final step_at tau {bump 0.0}} {
    set voltage $start
    if {$time > $step_at} {
        set voltage [expr {$final + ($start - $final) * exp(-($time - $step_at) / $tau)}]
    }
    foreach {edge height} [list 400.5e-9 $bump 402.5e-9 [expr {-$bump}]] {
        if {$time > $edge} {
            set voltage [expr {$voltage + $height * (1 - exp(-($time - $edge) / $tau))}]
        }
    }
    return $voltage
}

# Time from the sample edge to the last instant outside the band, in ns, by
# a 10 ps scan and bisection.
proc expected {args} {
    set settings [dict merge {tau_p 10e-9 tau_n 10e-9 step_at 300.5e-9 bump 0.0} $args]
    dict with settings {}
    set error [list apply {{time tau_p tau_n step_at bump} {
        expr {abs([plate $time 1.5 0.3 $step_at $tau_p] - [plate $time 0.3 1.5 $step_at $tau_n $bump] + 1.2)}
    }}]
    set last ""
    for {set time $step_at} {$time < 612e-9} {set time [expr {$time + 10e-12}]} {
        if {[{*}$error $time $tau_p $tau_n $step_at $bump] > $::band} {
            set last $time
        }
    }
    set low $last
    set high [expr {$last + 10e-12}]
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$error $middle $tau_p $tau_n $step_at $bump] > $::band} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low - $::sample_edge) * 1e9}
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

test runs {every run finished with a log} -body {
    prepare
} -result 11

# KNOWN ANSWERS
# tau ln(2.4 V / 0.1 LSB) is 92.36 ns for 10 ns. A band twice as wide would
# read 6.9 ns less.
test plates-ten {plates of 10 ns settle in tau ln(2.4 V / 0.1 LSB)} -body {
    list [near [value plates] 92.36 0.1] [near [value plates] [expected] 0.1]
} -result {1 1}

test plates-twenty {plates of 20 ns take twice as long} -body {
    near [value slow] [expected tau_p 20e-9 tau_n 20e-9] 0.2
} -result 1

test from-sample-edge {plates that start 20 ns after the sample edge read 20 ns more} -body {
    near [expr {[value late_step] - [value plates]}] 20.0 0.1
} -result 1

test last-entry {a bump after the first entry into the band moves the figure to the last entry} -body {
    set figure [value bump]
    list [expr {$figure > 130}] [near $figure [expected bump 0.05] 0.2]
} -result {1 1}

# SLOW SIDE IN BOTH ORDERS
test slow-p {a slow P plate sets the figure} -body {
    near [value slow_p] [expected tau_p 30e-9] 0.3
} -result 1

test slow-n {a slow N plate sets the same figure} -body {
    list [near [value slow_n] [expected tau_n 30e-9] 0.3] [near [value slow_n] [value slow_p] 0.1]
} -result {1 1}

# NO FIGURE
test offset-final {a plate left 0.6 mV off its final value gives no figure} -body {
    set log [dict get $logs offset]
    list [slip::figure $log tracking_ns] [regexp {still outside 0.1 LSB} $log]
} -result {{} 1}

test reversed-step {plates stepping to +1.2 V give no figure} -body {
    set log [dict get $logs reversed]
    list [slip::figure $log tracking_ns] [regexp {still outside 0.1 LSB} $log]
} -result {{} 1}

test no-sample-edge {a sample that never rises fails the run} -body {
    slip::failed no_sample
} -result 1

# SOURCE RESISTANCE
# With 3 kohm and more the source and the array's total capacitance set the
# tail, so 3 kohm more adds 3 kohm C ln(2.4 V / 0.1 LSB). C must come out
# between the array alone (513 units of 5.4 fF) and 10% above it.
test source-resistance {3 kohm more source resistance adds the time of 2.8 to 3.1 pF} -body {
    set added [expr {([value source_6k] - [value source_3k]) * 1e-9}]
    set capacitance [expr {$added / (3000 * log(2.4 / $band))}]
    list [expr {$added > 0}] [expr {$capacitance > 2.8e-12 && $capacitance < 3.1e-12}]
} -result {1 1}

cleanupTests
