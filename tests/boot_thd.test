package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts boot_thd.tcl]
source [file join $root tests cases comparator_slip.tcl]
set cases [file join $root tests cases]
set folder [file join $root build tests boot_thd]
set netlists [file join $root build spice]
set logs [dict create]

# Each tone is {bin dBc phase} against a 1.07 V fundamental in the given bin.
proc record {count bin tones} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {1.07 * cos(2.0 * $pi * $bin * $index / $count + 0.4)}]
        foreach tone $tones {
            lassign $tone frequency level phase
            set amplitude [expr {1.07 * 10 ** ($level / 20.0)}]
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $index / $count + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# RUNS
# The bench's clock period, step control and sampling on top plates that
# follow a sine of known harmonics (tests/cases/boot_thd_sources.sp), and once
# without the tick source. The configuration lists boot_thd without its post
# script, so the test reads the record itself.
proc prepare {} {
    global root folder netlists logs
    file delete -force $folder
    set ticked [slip::measure_deck [file join $folder benches_ticked] boot_thd boot_thd_sources.sp {.param VTICK RTICK}]
    set plain [slip::measure_deck [file join $folder benches_plain] boot_thd boot_thd_sources.sp {.param}]
    set shared $slip::config
    set slip::config [file join $root tests cases boot_thd_sources.toml]
    set status [catch {slip::simulate $folder [list \
        [list pure boot_thd $netlists $ticked {}] \
        [list third boot_thd $netlists $ticked {third=1e-3}] \
        [list coarse boot_thd $netlists $plain {}]]} result]
    set slip::config $shared
    if {$status} {
        error $result
    }
    set logs $result
    llength [dict keys $logs]
}

proc simulated {name} {
    set found [glob -nocomplain [file join $::folder run_$name spec boot_thd * boot_thd_record.txt]]
    if {[llength $found] != 1} {
        error "boot_thd.test: run $name left no single record"
    }
    boot_thd::analyze [boot_thd::read_record [lindex $found 0]]
}

proc figure {figures name} {
    format %.2f [dict get $figures $name]
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

test runs {every run finished with a log} -body {
    prepare
} -result 3

# BENCH SAMPLING
test bench-pure {the bench reads a pure tone in bin 15 of 32 at its full 1.07 V} -body {
    set figures [simulated pure]
    list [expr {[dict get $figures worst_harmonic_dbc] < -120}] [dict get $figures fundamental_bin] \
        [format %.3f [dict get $figures fundamental_v]]
} -result {1 15 1.070}

test bench-third {the bench reads a -60 dBc third harmonic on the plates as -60 dBc} -body {
    set figures [simulated third]
    list [figure $figures worst_harmonic_dbc] [dict get $figures worst_order]
} -result {-60.00 3}

test bench-coarse {a deck without the tick source fails the run} -body {
    list [slip::failed coarse] [regexp {step is too coarse} [dict get $logs coarse]]
} -result {1 1}

# KNOWN ANSWERS
test pure-sine {a pure sine has no harmonic above the rounding floor} -body {
    set figures [boot_thd::analyze [record 64 31 {}]]
    list [expr {[dict get $figures thd_dbc] < -200}] [expr {[dict get $figures worst_harmonic_dbc] < -200}]
} -result {1 1}

test third-sixty {a -60 dBc third harmonic reads -60, folded from bin 93 to bin 29} -body {
    set figures [boot_thd::analyze [record 64 31 {{93 -60 1.1}}]]
    list [near [dict get $figures worst_harmonic_dbc] -60 0.5] [near [dict get $figures thd_dbc] -60 0.5] \
        [dict get $figures worst_order]
} -result {1 1 3}

test bench-record {in the bench's 32 samples with the tone in bin 15, harmonics 2 to 5 fold to bins 2, 13, 4 and 11} -body {
    lmap order {2 3 4 5} {
        set figures [boot_thd::analyze [record 32 15 [list [list [expr {15 * $order}] -70 0.5]]]]
        list [figure $figures worst_harmonic_dbc] [dict get $figures worst_order]
    }
} -result {{-70.00 2} {-70.00 3} {-70.00 4} {-70.00 5}}

test second-forty {a -40 dBc second harmonic reads -40} -body {
    set figures [boot_thd::analyze [record 128 63 {{126 -40 2.0}}]]
    list [figure $figures worst_harmonic_dbc] [figure $figures thd_dbc] [dict get $figures worst_order]
} -result {-40.00 -40.00 2}

test fifth-folds {a fifth harmonic far above Nyquist is found in its alias bin} -body {
    set figures [boot_thd::analyze [record 64 31 {{155 -66 0.7}}]]
    list [figure $figures worst_harmonic_dbc] [dict get $figures worst_order]
} -result {-66.00 5}

test spur-not-harmonic {a spur off the harmonic bins moves SINAD and not THD} -body {
    set figures [boot_thd::analyze [record 64 31 {{30 -50 0.0}}]]
    list [expr {[dict get $figures thd_dbc] < -200}] [figure $figures sinad_db]
} -result {1 50.00}

test thd-sum {THD adds the power of every harmonic, -60 four times is -53.98} -body {
    figure [boot_thd::analyze [record 64 31 {{62 -60 0} {93 -60 1} {124 -60 2} {155 -60 3}}]] thd_dbc
} -result -53.98

test amplitude {the fundamental reads its peak, not twice or half of it} -body {
    format %.3f [dict get [boot_thd::analyze [record 64 31 {}]] fundamental_v]
} -result 1.070

test offset-ignored {a DC offset on the record changes no figure} -body {
    set shifted {}
    foreach value [record 64 31 {{93 -60 1.1}}] {
        lappend shifted [expr {$value + 0.05}]
    }
    figure [boot_thd::analyze $shifted] worst_harmonic_dbc
} -result -60.00

# WORST IN BOTH ORDERS
test worst-lower-order {the larger harmonic is the worst when it is the lower order} -body {
    set figures [boot_thd::analyze [record 64 31 {{62 -50 0.3} {93 -65 0.9}}]]
    list [figure $figures worst_harmonic_dbc] [dict get $figures worst_order] [figure $figures thd_dbc]
} -result {-50.00 2 -49.86}

test worst-higher-order {the larger harmonic is the worst when it is the higher order} -body {
    set figures [boot_thd::analyze [record 64 31 {{62 -65 0.3} {93 -50 0.9}}]]
    list [figure $figures worst_harmonic_dbc] [dict get $figures worst_order] [figure $figures thd_dbc]
} -result {-50.00 3 -49.86}

# RECORDS
test record-known {a record file with a -60 dBc third harmonic reads -60} -body {
    figure [boot_thd::analyze [boot_thd::read_record [file join $cases boot_thd_third.txt]]] worst_harmonic_dbc
} -result -60.00

test record-absent {a missing record fails} -body {
    boot_thd::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no record at*}

test record-garbled {a garbled value fails and names its line} -body {
    boot_thd::read_record [file join $cases boot_thd_garbled.txt]
} -returnCodes error -match glob -result {*line 20 *is not a time and a value*}

test record-nan {a nan from the simulator fails} -body {
    boot_thd::read_record [file join $cases boot_thd_nan.txt]
} -returnCodes error -match glob -result {*line 42 *}

test record-short {a truncated record fails} -body {
    boot_thd::read_record [file join $cases boot_thd_short.txt]
} -returnCodes error -match glob -result {*holds 10 samples*}

test record-uneven {a sample off the even time grid fails} -body {
    boot_thd::read_record [file join $cases boot_thd_uneven.txt]
} -returnCodes error -match glob -result {*sample 40 *off the even grid*}

test flat-record {a record with no tone fails} -body {
    boot_thd::analyze [lrepeat 64 0.25]
} -returnCodes error -match glob -result {*no tone*}

test folds-onto-tone {a record length that folds a harmonic onto the tone fails} -body {
    boot_thd::analyze [record 64 16 {}]
} -returnCodes error -match glob -result {*harmonic * folds onto*}

test script-exit {the script exits non-zero with its message on a bad record} -body {
    set status [catch {exec tclsh [file join $root scripts boot_thd.tcl] [file join $cases boot_thd_garbled.txt]} message]
    list $status [string match {*not a time and a value*} $message]
} -result {1 1}

test script-output {the script prints figures as name = number} -body {
    exec tclsh [file join $root scripts boot_thd.tcl] [file join $cases boot_thd_third.txt]
} -match regexp -result {^thd_dbc = -60\.00\nworst_harmonic_dbc = -60\.00\nsinad_db = 60\.00\nworst_order = 3\n}

cleanupTests
