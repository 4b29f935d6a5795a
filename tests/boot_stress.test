package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases comparator_slip.tcl]
set folder [file join $root build tests boot_stress]
set netlists [file join $root build spice]
set logs [dict create]
set supply 1.0
set rest 0.5

# DEVICES
# Each printed figure and the devices that it stands for. The terminals come
# from the switch's netlist and from the dummies in sar_core, so a device
# that the bench leaves out or reads on the wrong node shows as a mismatch.
set covers {
    inv1 {XMIP XMIN} inv2 {XMIP2 XMIN2} ms XMS mi XMI mcb {XMCB XC2} mct XMCT
    mtg XMTG mpu XMPU mpd XMPD mk XMK mg1 XMG1 mg2 XMG2 mg3 XMG3 mxp XMXP
    c1 XC1 csmall {XC5 XC6 XC7} dummy {xdummy_p xdummy_n}
}

# Slot order of the case deck (tests/cases/boot_stress_nodes.sp).
set slots {sample vinp vinn topp topn}
foreach side {p n} {
    foreach node {sb si g ct cb p x x1} {
        lappend slots $side.$node
    }
}

# Terminals of each device as node keys of the case deck: a MOS device's
# drain, gate and source, a capacitor's two ends.
proc terminals {} {
    set devices [dict create]
    set channel [open [file join $::netlists bootstrap_switch.spice] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)?\s*(\S+)} $line -> name first second third model]} {
            continue
        }
        if {[string match -nocase *cap_mim* $line]} {
            set nodes [list $first $second]
        } else {
            set nodes [list $first $second $third]
        }
        foreach side {p n} {
            dict lappend devices $name [lmap node $nodes {
                switch -- [string toupper $node] {
                    VDD {string cat vdd}
                    VSS {string cat gnd}
                    SAMPLE {string cat sample}
                    VIN {string cat vin$side}
                    VOUT {string cat top$side}
                    default {string cat $side.[string tolower $node]}
                }
            }]
        }
    }
    set channel [open [file join $::root spice sar_core.spice] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^(xdummy_\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name drain gate source]} {
            dict lappend devices $name [lmap node [list $drain $gate $source] {
                expr {$node eq "VSS" ? "gnd" : [string tolower $node]}
            }]
        }
    }
    return $devices
}

# Voltage of a node key while the node active sits at level.
proc voltage {key active level} {
    if {$key eq $active} {
        return $level
    }
    switch -- $key {
        vdd {return $::supply}
        gnd {return 0.0}
        default {return $::rest}
    }
}

# Expected figures for a list of slot levels, one node away from rest at a time.
proc expected {levels} {
    set devices [terminals]
    set figures [dict create]
    set worst 0.0
    foreach {figure names} $::covers {
        set largest 0.0
        foreach name $names {
            foreach group [dict get $devices $name] {
                foreach active [list none {*}$::slots] level [list 0.0 {*}$levels] {
                    foreach first $group {
                        foreach second $group {
                            set difference [expr {abs([voltage $first $active $level] - [voltage $second $active $level])}]
                            set largest [expr {max($largest, $difference)}]
                        }
                    }
                }
            }
        }
        dict set figures $figure $largest
        set worst [expr {max($worst, $largest)}]
    }
    dict set figures vmax $worst
    return $figures
}

# The levels that the case deck makes from its settings, alternately above
# and below rest.
proc levels {multiplier offset flip} {
    set levels {}
    for {set slot 0} {$slot < 21} {incr slot} {
        set size [expr {($multiplier * $slot + $offset) % 21 + 1}]
        set sign [expr {($slot + $flip) % 2 ? -1 : 1}]
        lappend levels [expr {$::rest + $sign * 0.07 * $size}]
    }
    return $levels
}

proc settings {multiplier offset flip} {
    list spread=1 multiplier=$multiplier offset=$offset flip=$flip
}

# RUNS
# The bench's measure and step control on node voltages of known value, and
# once without the tick sources. The bench itself runs in signoff alone.
set ticks {VTICK_INPUT VTICK_RISE VTICK_FALL RTICK_INPUT RTICK_RISE RTICK_FALL}

proc prepare {} {
    global folder netlists logs ticks
    file delete -force $folder
    set nodes [slip::measure_deck [file join $folder benches_nodes] boot_stress boot_stress_nodes.sp $ticks]
    set missing [slip::measure_deck [file join $folder benches_missing] boot_stress boot_stress_nodes.sp $ticks]
    slip::edit [file join $missing boot_stress.sp] {^vx1 .*$} {}
    set coarse [slip::measure_deck [file join $folder benches_coarse] boot_stress boot_stress_nodes.sp]
    set logs [slip::simulate $folder [list \
        [list rest boot_stress $netlists $nodes {}] \
        [list growing boot_stress $netlists $nodes [settings 1 0 0]] \
        [list shrinking boot_stress $netlists $nodes [settings 20 20 0]] \
        [list scrambled boot_stress $netlists $nodes [settings 5 3 1]] \
        [list shuffled boot_stress $netlists $nodes [settings 8 1 0]] \
        [list missing boot_stress $netlists $missing {}] \
        [list coarse boot_stress $netlists $coarse [settings 1 0 0]]]]
    llength [dict keys $logs]
}

# Figures that differ from the expected ones by more than 2 mV, or "" when all match.
proc mismatches {name levels} {
    set log [dict get $::logs $name]
    set wrong {}
    dict for {figure target} [expected $levels] {
        set printed [expr {$figure eq "vmax" ? "vmax_v" : "stress_${figure}_v"}]
        set value [slip::figure $log $printed]
        if {$value eq "" || abs($value - $target) > 0.002} {
            lappend wrong "$printed=$value, not [format %.3f $target]"
        }
    }
    join $wrong {; }
}

test runs {every run finished with a log} -body {
    prepare
} -result 7

test every-device {every device of the switch and both dummies stand behind a figure} -body {
    set covered [concat {*}[dict values $covers]]
    lmap name [dict keys [terminals]] {
        if {$name in $covered} continue
        set name
    }
} -result {}

# KNOWN ANSWERS
test at-rest {nodes at rest read half a volt, or zero between two nodes} -body {
    mismatches rest [lrepeat [llength $slots] $rest]
} -result {}

# WORST IN BOTH ORDERS
test growing {levels growing along the slots give every figure, the largest coming last} -body {
    mismatches growing [levels 1 0 0]
} -result {}

test shrinking {levels shrinking along the slots give every figure, the largest coming first} -body {
    mismatches shrinking [levels 20 20 0]
} -result {}

# Two more orders of the same levels, so that a figure read on a wrong node
# differs from its expected value in at least one run.
test scrambled {levels in a scrambled order give every figure} -body {
    mismatches scrambled [levels 5 3 1]
} -result {}

test shuffled {levels in another order give every figure} -body {
    mismatches shuffled [levels 8 1 0]
} -result {}

# MISSING NODE
test missing-node {a deck without x1 fails the run} -body {
    list [slip::failed missing] [regexp {vmax_v=} [lindex [dict get $slip::outcomes missing] 1]]
} -result {1 0}

# STEP CONTROL
test coarse-step {a deck without the tick sources fails the run} -body {
    list [slip::failed coarse] [regexp {step is too coarse} [dict get $logs coarse]] \
        [regexp {vmax_v=} [lindex [dict get $slip::outcomes coarse] 1]]
} -result {1 1 0}

cleanupTests
