package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_dc.tcl]
set cases [file join $root tests cases]
set levels {-1.0451 -0.7465 -0.4479 -0.1493 0.1493 0.4479 0.7465 1.0451}
set ideal_codes {66 193 320 448 575 703 830 957}
set unit 5.4e-15

# The ramp of benches/model_charge.sp, P rising and N falling, sampled every
# nanosecond. Each plate has the array plus a parasitic of
# c0 + c1 (V - 0.9), and the source currents are minus the plate currents.
proc charge_sweep {array parasitic_p parasitic_n {glitch 0}} {
    set lines {{time v(xcore.topp) vtop_p#branch v(xcore.topn) vtop_n#branch}}
    set corners {{0 0.9} {100 0.9} {200 0.25} {300 0.25} {1600 1.55} {1700 1.55}}
    for {set time 0} {$time <= 1600} {incr time} {
        for {set index 1} {$index < [llength $corners]} {incr index} {
            lassign [lindex $corners $index-1] time_0 voltage_0
            lassign [lindex $corners $index] time_1 voltage_1
            if {$time <= $time_1} {
                break
            }
        }
        set slope [expr {($voltage_1 - $voltage_0) / (($time_1 - $time_0) * 1e-9)}]
        set voltage_p [expr {$voltage_0 + ($voltage_1 - $voltage_0) * ($time - $time_0) / double($time_1 - $time_0)}]
        set voltage_n [expr {1.8 - $voltage_p}]
        if {$glitch && $time == 900} {
            set voltage_p [expr {$voltage_p - 0.1}]
        }
        set current_p [expr {-$slope * ($array + [lindex $parasitic_p 0] + [lindex $parasitic_p 1] * ($voltage_p - 0.9))}]
        set current_n [expr {$slope * ($array + [lindex $parasitic_n 0] + [lindex $parasitic_n 1] * ($voltage_n - 0.9))}]
        lappend lines [format "%.3e %.9f %.9e %.9f %.9e" [expr {$time * 1e-9}] $voltage_p $current_p $voltage_n $current_n]
    }
    return [join $lines \n]
}

proc charge_record {array parasitic_p parasitic_n {glitch 0}} {
    set summary [makeFile "array $array $array\ncomplete" model_summary.txt]
    set sweep [makeFile [charge_sweep $array $parasitic_p $parasitic_n $glitch] model_sweep.txt]
    model_blocks::read_charge $summary $sweep
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# Binary groups of the given unit, as array_weights reads them.
proc groups {unit} {
    set record [dict create]
    foreach side {p n} {
        foreach group {8 7 6 5 4 3 2 1 0} {
            dict set record $side $group [expr {$unit * (1 << $group)}]
        }
        dict set record $side dummy $unit
    }
    return $record
}

# Parameters with a constant parasitic of the given share of the array.
proc parameters {share offset noise} {
    set array [expr {512 * $::unit}]
    set table {}
    foreach voltage {0.3 0.9 1.5} {
        set charge [expr {$share * $array * ($voltage - 0.3)}]
        lappend table [list $voltage $charge $charge]
    }
    dict create reference {1.2 0.6 0.0} groups [groups $::unit] charge $table \
        offset $offset noise $noise ktc 0.0
}

proc convert {parameters inputs {seed 1}} {
    set path [file join $::model_folder params.txt]
    if {$parameters ne ""} {
        model_blocks::write_parameters $path $parameters
    } else {
        set path ""
    }
    model_blocks::convert $::program $::model_folder $path $seed $inputs
}

set model_folder [makeDirectory model_run]
set program [model_blocks::compile_model $model_folder]

# TOP-PLATE CHARGE
test charge-constant {a constant 110 fF parasitic reads 110 fF, and 55 fF reads 55 fF on N} -body {
    set charge [charge_record 2.8e-12 {110e-15 0} {55e-15 0}]
    lassign [model_blocks::parasitic_at [dict get $charge table] 0.9] parasitic_p parasitic_n
    list [near $parasitic_p 110e-15 0.1e-15] [near $parasitic_n 55e-15 0.1e-15]
} -result {1 1}

test charge-slope {a parasitic rising 20 fF/V reads 110 fF at 0.9 V and 120 fF at 1.4 V} -body {
    set charge [charge_record 2.8e-12 {110e-15 20e-15} {110e-15 20e-15}]
    set table [dict get $charge table]
    list [near [lindex [model_blocks::parasitic_at $table 0.9] 0] 110e-15 0.1e-15] \
        [near [lindex [model_blocks::parasitic_at $table 1.4] 0] 120e-15 0.1e-15] \
        [near [lindex [model_blocks::parasitic_at $table 1.4] 1] 120e-15 0.1e-15]
} -result {1 1 1}

test charge-table {the table starts at zero at 0.3 V and holds 132 fC at 1.5 V} -body {
    set table [dict get [charge_record 2.8e-12 {110e-15 0} {110e-15 0}] table]
    list [llength $table] [lindex $table 0] [format %.1f [expr {1e15 * [lindex $table end 1]}]] \
        [format %.2f [lindex $table end 0]]
} -result {25 {0.3 0.0 0.0} 132.0 1.50}

test charge-array {the array capacitance comes from the summary} -body {
    format %.3e [dict get [charge_record 2.8e-12 {110e-15 0} {110e-15 0}] array_n]
} -result 2.800e-12

test charge-not-monotonic {a sweep that steps back fails} -body {
    charge_record 2.8e-12 {110e-15 0} {110e-15 0} 1
} -returnCodes error -match glob -result {*does not run one way*}

test charge-narrow {a sweep that stops short of the range fails} -body {
    set summary [makeFile "array 2.8e-12 2.8e-12\ncomplete" model_summary.txt]
    set lines [split [charge_sweep 2.8e-12 {110e-15 0} {110e-15 0}] \n]
    set sweep [makeFile [join [lrange $lines 0 1500] \n] model_sweep.txt]
    model_blocks::read_charge $summary $sweep
} -returnCodes error -match glob -result {*N sweep from 1.55* to 0.351* misses 0.300 V*}

test charge-incomplete {a summary without its end fails} -body {
    model_blocks::read_charge [file join $cases model_charge_incomplete.txt] [file join $cases model_charge_sweep_short.txt]
} -returnCodes error -match glob -result {*incomplete*}

test charge-nan {an array capacitance of nan fails} -body {
    model_blocks::read_charge [file join $cases model_charge_nan.txt] [file join $cases model_charge_sweep_short.txt]
} -returnCodes error -match glob -result {*no array capacitance*}

test charge-garbled {a garbled current fails and names its line} -body {
    set summary [makeFile "array 2.8e-12 2.8e-12\ncomplete" model_summary.txt]
    model_blocks::read_charge $summary [file join $cases model_charge_sweep_garbled.txt]
} -returnCodes error -match glob -result {*line 8 *2.9e-O6*}

test charge-short {a sweep of three points fails} -body {
    set summary [makeFile "array 2.8e-12 2.8e-12\ncomplete" model_summary.txt]
    model_blocks::read_charge $summary [file join $cases model_charge_sweep_short.txt]
} -returnCodes error -match glob -result {*too few*}

test charge-missing {a missing sweep fails} -body {
    set summary [makeFile "array 2.8e-12 2.8e-12\ncomplete" model_summary.txt]
    model_blocks::read_charge $summary [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*no charge sweep*}

# CODE COMPARISON
test error-first {the larger difference is the figure when it comes first} -body {
    model_dc::code_error {100 500 900} {103 499 900}
} -result {3 1}

test error-last {the larger difference is the figure when it comes last} -body {
    model_dc::code_error {100 500 900} {101 500 903}
} -result {3 3}

test error-either-way {a model code below or above the transistor's counts alike} -body {
    list [model_dc::code_error {100 500} {100 502}] [model_dc::code_error {100 502} {100 500}]
} -result {{2 2} {2 2}}

test error-equal {equal codes give zero} -body {
    model_dc::code_error $ideal_codes $ideal_codes
} -result {0 0}

test error-count {lists of unequal length fail} -body {
    model_dc::code_error {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 model codes against 2*}

test error-garbled {a code outside 0 to 1023 fails} -body {
    model_dc::code_error {1 2 3} {1 1024 3}
} -returnCodes error -match glob -result {*'1024' is no code*}

# OFFSET, HEADER
test offset-read {the offset comes back in volts with its sign} -body {
    model_blocks::read_offset [tcltest::viewFile [file join $cases model_offset.log]]
} -result -0.00125

test offset-void {a run that gave no offset fails} -body {
    model_blocks::read_offset [tcltest::viewFile [file join $cases model_offset_void.log]]
} -returnCodes error -match glob -result {*no offset_mv*}

test offset-nan {an offset of nan fails} -body {
    model_blocks::read_offset [tcltest::viewFile [file join $cases model_offset_nan.log]]
} -returnCodes error -match glob -result {*no offset_mv*}

test mismatch-header {the mismatch switch and the seed are set} -body {
    set path [makeFile {} model_mismatch.spice]
    model_blocks::mismatch_header [dict create header [file join $cases model_header.spice]] 11 $path
    regexp -all -line {^(\.param MC_MM_SWITCH=1|\.option seed=11)$} [tcltest::viewFile $path]
} -result 2

test mismatch-header-fixed {a header without the switch at 0 and a seed fails} -body {
    set path [makeFile {} model_mismatch.spice]
    model_blocks::mismatch_header [dict create header [file join $cases model_header_fixed.spice]] 11 $path
} -returnCodes error -match glob -result {*no mismatch switch and seed*}

# MODEL
test model-ideal {with no parameters the model is an ideal converter} -body {
    convert "" $levels
} -result $ideal_codes

test model-nominal-file {a parameter file of nominal units and no parasitic gives the ideal codes} -body {
    model_blocks::convert $program $model_folder [file join $cases model_params_nominal.txt] 1 $levels
} -result $ideal_codes

test model-parasitic {a parasitic of 5% of the array raises the gain by 5% at both ends} -body {
    convert [parameters 0.05 0.0 0.0] {-1.0451 1.0451}
} -result {43 980}

test model-offset {an offset of +2 mV moves the 1 mV and 3 mV codes below and above 512} -body {
    list [convert [parameters 0.0 2e-3 0.0] {1e-3 3e-3}] [convert [parameters 0.0 -2e-3 0.0] {-1e-3 -3e-3}]
} -result {{511 512} {512 511}}

test model-garbled {a garbled parameter line fails the run} -body {
    model_blocks::convert $program $model_folder [file join $cases model_params_garbled.txt] 1 $levels
} -returnCodes error -match glob -result {*line 14 *offset 1e-4 2e-4*}

test model-no-dummy {a parameter file without the dummy fails the run} -body {
    model_blocks::convert $program $model_folder [file join $cases model_params_no_dummy.txt] 1 $levels
} -returnCodes error -match glob -result {*dummy is missing*}

test model-missing {a missing parameter file fails the run} -body {
    model_blocks::convert $program $model_folder [file join $cases no_such_params.txt] 1 $levels
} -returnCodes error -match glob -result {*no parameter file*}

# NOISELESS MODEL OF MODEL_DC
# Inputs within a fraction of an LSB of a threshold, where any noise shows.
set close {0.0001 -0.0001 0.0024 -0.0024 0.0046 0.3001 -0.2999 0.6001 0.8999 -0.9001 0.0070 0.0117}

test noiseless-seeds {model_dc's parameters give the same codes for seeds 1 and 2} -body {
    set charge [dict create table [dict get [parameters 0.04 0 0] charge]]
    set settings [dict create vref 1.2 vcm 0.6]
    set noiseless [model_dc::parameters $settings $charge [groups $unit] 0.5e-3]
    expr {[convert $noiseless $close 1] eq [convert $noiseless $close 2]}
} -result 1

test noisy-seeds {the same parameters with 1 mV of comparator noise differ between the seeds} -body {
    set noisy [parameters 0.04 0.5e-3 1e-3]
    expr {[convert $noisy $close 1] ne [convert $noisy $close 2]}
} -result 1

# PLANTED C_P ERROR
# A C_p/C_total error of e moves the codes at +-1.05 V by about 448 e LSB, so
# 1% must fail the 1 LSB row of model_dc and 0.1% must hold it.
test cp-error-fails {a C_p 1% of the array too large moves the end codes by more than 1 LSB} -body {
    set reference [convert [parameters 0.039 0 0] $levels]
    set planted [convert [parameters 0.049 0 0] $levels]
    expr {[lindex [model_dc::code_error $planted $reference] 0] > 1}
} -result 1

test cp-error-holds {a C_p 0.1% of the array too large stays within 1 LSB} -body {
    set reference [convert [parameters 0.039 0 0] $levels]
    set close [convert [parameters 0.040 0 0] $levels]
    expr {[lindex [model_dc::code_error $close $reference] 0] <= 1}
} -result 1

# INPUT RANGE
test range-ideal {the ideal model leaves 0 at -1197.66 mV and reaches 1023 at +1197.66 mV} -body {
    model_blocks::write_parameters [file join $model_folder range.txt] [parameters 0.0 0.0 0.0]
    set range [model_dc::input_range $program $model_folder [file join $model_folder range.txt]]
    list [near [dict get $range low_mv] -1197.66 0.05] [near [dict get $range high_mv] 1197.66 0.05]
} -result {1 1}

test range-gain {a 5% parasitic narrows the range to 1197.66/1.05 = 1140.6 mV at each end} -body {
    model_blocks::write_parameters [file join $model_folder range.txt] [parameters 0.05 0.0 0.0]
    set range [model_dc::input_range $program $model_folder [file join $model_folder range.txt]]
    list [near [dict get $range low_mv] -1140.6 0.1] [near [dict get $range high_mv] 1140.6 0.1]
} -result {1 1}

test range-offset {a 10 mV offset moves both ends up by 10 mV} -body {
    model_blocks::write_parameters [file join $model_folder range.txt] [parameters 0.0 10e-3 0.0]
    set range [model_dc::input_range $program $model_folder [file join $model_folder range.txt]]
    list [near [dict get $range low_mv] -1187.66 0.05] [near [dict get $range high_mv] 1200.0 0.01] \
        [dict get $range high_open]
} -result {1 1 1}

cleanupTests
