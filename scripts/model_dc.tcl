source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]
source [file join [file dirname [file normalize [info script]]] dc_fit.tcl]

namespace eval model_dc {
    variable seeds {1 2}
    variable halvings 16
    variable input_limit 1.2    ;# V, each input 0.3 to 1.5 V
}

# Both noise terms are zero, because the transistor transient has none.
proc model_dc::parameters {settings charge groups offset} {
    dict create \
        reference [list [dict get $settings vref] [dict get $settings vcm] 0.0] \
        groups $groups \
        charge [dict get $charge table] \
        offset $offset \
        noise 0.0 \
        ktc 0.0
}

# Largest difference of two code lists, and where it is.
proc model_dc::code_error {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "model_dc: [llength $model] model codes against [llength $transistor] transistor codes"
    }
    set worst 0
    set where 0
    set index 0
    foreach first $model second $transistor {
        incr index
        foreach code [list $first $second] {
            if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
                error "model_dc: '$code' is no code of the converter"
            }
        }
        set difference [expr {abs($first - $second)}]
        if {$difference > $worst} {
            set worst $difference
            set where $index
        }
    }
    return [list $worst $where]
}

# INPUT RANGE
# The differential inputs at which the code first leaves 0 and first reaches
# 1023, by halving both intervals in one model run a step. An end that the
# input range cannot reach is printed as that range's end.
proc model_dc::input_range {program folder parameters} {
    variable halvings
    variable input_limit
    set ends [model_blocks::convert $program $folder $parameters 1 \
        [list [expr {-$input_limit}] $input_limit]]
    set low_open [expr {[lindex $ends 0] > 0}]
    set high_open [expr {[lindex $ends 1] < 1023}]

    set low [list [expr {-$input_limit}] 0.0]
    set high [list 0.0 $input_limit]
    for {set step 0} {$step < $halvings} {incr step} {
        set middle_low [expr {([lindex $low 0] + [lindex $low 1]) / 2.0}]
        set middle_high [expr {([lindex $high 0] + [lindex $high 1]) / 2.0}]
        lassign [model_blocks::convert $program $folder $parameters 1 \
            [list $middle_low $middle_high]] code_low code_high
        if {$code_low > 0} {
            lset low 1 $middle_low
        } else {
            lset low 0 $middle_low
        }
        if {$code_high == 1023} {
            lset high 1 $middle_high
        } else {
            lset high 0 $middle_high
        }
    }
    return [dict create \
        low_mv [expr {$low_open ? -1e3 * $input_limit : 1e3 * [lindex $low 1]}] \
        high_mv [expr {$high_open ? 1e3 * $input_limit : 1e3 * [lindex $high 1]}] \
        low_open $low_open high_open $high_open]
}

proc model_dc::main {} {
    variable seeds
    set settings [model_blocks::environment model_dc]
    set dir [dict get $settings dir]

    # TRANSISTORS
    # The longest run goes first and in the background.
    set converter [model_blocks::deck $settings benches/dc_codes.sp [file join $dir converter]]
    set converter_run [model_blocks::start $converter]

    # BLOCKS
    set charge_folder [model_blocks::deck $settings benches/model_charge.sp [file join $dir charge]]
    model_blocks::run $charge_folder
    set charge [model_blocks::read_charge [file join $charge_folder model_charge.txt] \
        [file join $charge_folder model_charge_sweep.txt]]

    set groups_folder [model_blocks::deck $settings benches/array_mismatch.sp [file join $dir groups]]
    model_blocks::run $groups_folder
    set groups [array_weights::read_record [file join $groups_folder array_groups.txt]]

    set offset_folder [model_blocks::deck $settings benches/comp_offset.sp [file join $dir offset]]
    set offset [model_blocks::read_offset [model_blocks::run $offset_folder]]

    # MODEL
    set parameters [parameters $settings $charge $groups $offset]
    set parameter_path [file join $dir model_params.txt]
    model_blocks::write_parameters $parameter_path $parameters
    set model_folder [file join $dir model]
    set program [model_blocks::compile_model $model_folder]

    model_blocks::finish $converter $converter_run
    set measured [dc_fit::read_log [file join $converter run.log]]
    set inputs {}
    foreach input_mv [dict get $measured inputs] {
        lappend inputs [expr {$input_mv * 1e-3}]
    }
    set transistor [dict get $measured codes]

    # The noiseless model must not depend on its seed.
    set model {}
    foreach seed $seeds {
        set codes [model_blocks::convert $program $model_folder $parameter_path $seed $inputs]
        if {$model ne "" && $codes ne $model} {
            error "model_dc: the noiseless model gave $model with one seed and $codes with another"
        }
        set model $codes
    }
    lassign [code_error $model $transistor] worst where
    set range [input_range $program $model_folder $parameter_path]

    # FIGURES
    puts [format "code_error_lsb = %d" $worst]
    puts [format "worst_input = %d" $where]
    foreach name {low high} {
        puts [format "range_%s_mv = %.2f" $name [dict get $range ${name}_mv]]
        if {[dict get $range ${name}_open]} {
            puts "model_dc: the $name end does not clip within the input range"
        }
    }
    set index 0
    foreach first $model second $transistor {
        incr index
        puts [format "model_code%d = %d" $index $first]
        puts [format "transistor_code%d = %d" $index $second]
    }
    puts [format "offset_mv = %.3f" [expr {1e3 * $offset}]]
    lassign [model_blocks::parasitic_at [dict get $charge table] 0.9] parasitic_p parasitic_n
    puts [format "array_p_pf = %.4f" [expr {1e12 * [dict get $charge array_p]}]]
    puts [format "parasitic_p_ff = %.2f" [expr {1e15 * $parasitic_p}]]
    puts [format "parasitic_n_ff = %.2f" [expr {1e15 * $parasitic_n}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_dc::main} message]} {
        puts stderr $message
        exit 1
    }
}
