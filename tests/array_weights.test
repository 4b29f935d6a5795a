package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts array_weights.tcl]
set cases [file join $root tests cases]
set unit 5.445e-15

# A record of both arrays with every group at its nominal count of units, then
# the listed side, group and unit count changed.
proc record {{changes {}}} {
    set record [dict create]
    foreach side {p n} {
        foreach group $array_weights::groups count $array_weights::units {
            dict set record $side $group [expr {$count * $::unit}]
        }
    }
    foreach {side group count} $changes {
        dict set record $side $group [expr {$count * $::unit}]
    }
    return $record
}

proc inl_of {record} {
    array_weights::inl [array_weights::thresholds [array_weights::weights $record]]
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# A straight line of levels with bumps at the given codes.
proc bumped {bumps} {
    set levels {}
    for {set code 1} {$code < 1024} {incr code} {
        lappend levels [expr {$code - 512.0}]
    }
    foreach {code bump} $bumps {
        lset levels $code-1 [expr {[lindex $levels $code-1] + $bump}]
    }
    return $levels
}

# KNOWN ANSWERS
test ideal-weights {an ideal array gives the binary weights} -body {
    lmap weight [array_weights::weights [record]] {format %.6f $weight}
} -result {256.000000 128.000000 64.000000 32.000000 16.000000 8.000000 4.000000 2.000000 1.000000}

test ideal-levels {ideal weights put every code change one LSB apart, rising from -511} -body {
    set levels [array_weights::thresholds {256 128 64 32 16 8 4 2 1}]
    list [llength $levels] [lindex $levels 0] [lindex $levels 510] [lindex $levels 511] [lindex $levels 512] [lindex $levels end]
} -result {1023 -511.0 -1.0 0.0 1.0 511.0}

test ideal-inl {ideal binary weights give 0 LSB} -body {
    expr {[inl_of [record]] < 1e-9}
} -result 1

test gain-only {every unit of one side 3% larger is a gain change and gives 0 LSB} -body {
    set record [record]
    foreach group $array_weights::groups {
        dict set record p $group [expr {1.03 * [dict get $record p $group]}]
    }
    expr {[inl_of $record] < 1e-9}
} -result 1

# One extra unit on one side moves the differential weight by half a unit.
test lsb-group-unit {group 0 of side p with two units gives 0.5 LSB} -body {
    within [inl_of [record {p 0 2}]] 0.49 0.51
} -result 1

test msb-group-unit {group 8 of side n with 257 units gives 0.5 LSB} -body {
    within [inl_of [record {n 8 257}]] 0.49 0.51
} -result 1

test msb-group-short {group 8 of side p with 255 units gives 0.5 LSB} -body {
    within [inl_of [record {p 8 255}]] 0.49 0.51
} -result 1

test two-units {two extra units give twice the error of one} -body {
    set ratio [expr {[inl_of [record {p 4 18}]] / [inl_of [record {p 4 17}]]}]
    within $ratio 1.9 2.1
} -result 1

test lsb-group-deviation {group 0 of side p with two units deviates by 99.6%} -body {
    format %.2f [array_weights::group_deviation [record {p 0 2}]]
} -result 99.61

# WORST IN BOTH ORDERS
test inl-worst-late {the larger of two bumps is the figure when it comes second} -body {
    within [array_weights::inl [bumped {100 0.3 900 -0.6}]] 0.58 0.61
} -result 1

test inl-worst-early {the larger of two bumps is the figure when it comes first} -body {
    within [array_weights::inl [bumped {100 -0.6 900 0.3}]] 0.58 0.61
} -result 1

test deviation-worst-p {the larger group deviation is the figure when it is on side p} -body {
    format %.4f [array_weights::group_deviation [record {p 3 9 n 5 31}]]
} -result 12.2807

test deviation-worst-n {the larger group deviation is the figure when it is on side n} -body {
    format %.4f [array_weights::group_deviation [record {p 5 31 n 3 9}]]
} -result 12.2807

test deviation-worst-dummy {a deviation of the dummy is seen} -body {
    format %.2f [array_weights::group_deviation [record {n dummy 1.2}]]
} -result 19.95

# RECORDS
test record-ideal {the nominal bench record gives 0 LSB and 0%} -body {
    set record [array_weights::read_record [file join $cases array_groups_ideal.txt]]
    list [format %.4f [inl_of $record]] [format %.4f [array_weights::group_deviation $record]]
} -result {0.0000 0.0000}

test record-missing {a record without one group fails and names it} -body {
    array_weights::read_record [file join $cases array_groups_missing.txt]
} -returnCodes error -match glob -result {*group 4 of side n is missing*}

test record-garbled {a garbled capacitance fails and names it} -body {
    array_weights::read_record [file join $cases array_groups_garbled.txt]
} -returnCodes error -match glob -result {*group 6 of side p * is no capacitance*}

test record-nan {nan from a failed measure fails} -body {
    array_weights::read_record [file join $cases array_groups_nan.txt]
} -returnCodes error -match glob -result {*group 2 of side n * is no capacitance: 'nan'}

test record-short {a line without its value fails} -body {
    array_weights::read_record [file join $cases array_groups_short.txt]
} -returnCodes error -match glob -result {*line 6 of * is not a side, a group and a capacitance*}

test record-twice {a group written twice fails} -body {
    array_weights::read_record [file join $cases array_groups_twice.txt]
} -returnCodes error -match glob -result {*group 1 of side n appears twice*}

test record-absent {a missing record fails} -body {
    array_weights::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no group record*}

test weights-count {a weight list of the wrong length fails} -body {
    array_weights::thresholds {256 128 64}
} -returnCodes error -match glob -result {*needs 9 group weights*}

# SCRIPT
test script-output {the script prints both figures as name = number} -body {
    exec tclsh [file join $root scripts array_weights.tcl] [file join $cases array_groups_ideal.txt]
} -result "inl_lsb = 0.0000\ngroup_deviation_pct = 0.0000"

test script-exit {the script exits non-zero with its message on a bad record} -body {
    set status [catch {exec tclsh [file join $root scripts array_weights.tcl] [file join $cases array_groups_missing.txt]} message]
    list $status [string match *missing* $message]
} -result {1 1}

cleanupTests
