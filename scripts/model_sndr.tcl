source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval model_sndr {
    variable array_seed 11
    variable model_seed 1
    variable points 4096
    variable bin 2039
    variable level_db -1.0
    variable full_scale 1.2    ;# V, differential peak
    variable phase 0.3         ;# rad, keeps samples off the code grid's symmetry
    variable boltzmann 1.380649e-23
    variable least_deviation_pct 0.01
}

# Sampled kT/C of one plate, in V rms.
proc model_sndr::ktc {capacitance celsius} {
    variable boltzmann
    if {$capacitance <= 0 || $celsius < -273.15} {
        error "model_sndr: no kT/C for $capacitance F at $celsius C"
    }
    expr {sqrt($boltzmann * ($celsius + 273.15) / $capacitance)}
}

# Differential input of each conversion, in V.
proc model_sndr::sine {} {
    variable points
    variable bin
    variable level_db
    variable full_scale
    variable phase
    set amplitude [expr {$full_scale * 10 ** ($level_db / 20.0)}]
    set pi [expr {acos(-1.0)}]
    set inputs {}
    for {set index 0} {$index < $points} {incr index} {
        lappend inputs [expr {$amplitude * sin(2.0 * $pi * $bin * $index / $points + $phase)}]
    }
    return $inputs
}

proc model_sndr::read_noise {text} {
    if {![regexp -line {^\s*noise_uv\s*=\s*(\S+)\s*$} $text -> value]
            || ![string is double -strict $value] || $value <= 0} {
        error "model_sndr: the comparator noise estimate gave no noise_uv"
    }
    return [expr {$value * 1e-6}]
}

proc model_sndr::main {} {
    variable array_seed
    variable model_seed
    variable least_deviation_pct
    variable bin
    set settings [model_blocks::environment model_sndr]
    set dir [dict get $settings dir]

    # COMPARATOR NOISE
    # The longest block run goes first and in the background.
    set noise_folder [model_blocks::deck $settings benches/comp_noise.sp [file join $dir noise]]
    set noise_run [model_blocks::start $noise_folder]

    # TOP-PLATE CHARGE
    set charge_folder [model_blocks::deck $settings benches/model_charge.sp [file join $dir charge]]
    model_blocks::run $charge_folder
    set charge [model_blocks::read_charge [file join $charge_folder model_charge.txt] \
        [file join $charge_folder model_charge_sweep.txt]]

    # ARRAY MISMATCH
    # signoff loads the kit's mismatch only for rows with samples, so this run
    # switches it on in its own copy of the header, with a fixed seed.
    set groups_folder [file join $dir groups]
    file mkdir $groups_folder
    set header [model_blocks::mismatch_header $settings $array_seed [file join $groups_folder mismatch.spice]]
    model_blocks::deck $settings benches/array_mismatch.sp $groups_folder $header
    model_blocks::run $groups_folder
    set groups [array_weights::read_record [file join $groups_folder array_groups.txt]]
    set deviation [array_weights::group_deviation $groups]
    if {$deviation < $least_deviation_pct} {
        error "model_sndr: every group came out nominal ([format %.4f $deviation]%), so the mismatch did not load"
    }

    # COMPARATOR OFFSET
    set offset_folder [model_blocks::deck $settings benches/comp_offset.sp [file join $dir offset]]
    set offset [model_blocks::read_offset [model_blocks::run $offset_folder]]

    model_blocks::finish $noise_folder $noise_run
    set script [file join $model_blocks::root scripts comp_noise.tcl]
    if {[catch {exec tclsh $script [file join $noise_folder estimate.txt] 2>@1} estimate]} {
        error "model_sndr: the comparator noise estimate failed: $estimate"
    }
    set noise [read_noise $estimate]

    # KT/C
    lassign [model_blocks::parasitic_at [dict get $charge table] 0.9] parasitic_p parasitic_n
    set plate [expr {([dict get $charge array_p] + $parasitic_p + [dict get $charge array_n] + $parasitic_n) / 2.0}]
    set sampled [ktc $plate [dict get $settings temp]]

    # MODEL
    set parameters [dict create \
        reference [list [dict get $settings vref] [dict get $settings vcm] 0.0] \
        groups $groups \
        charge [dict get $charge table] \
        offset $offset \
        noise $noise \
        ktc $sampled]
    set parameter_path [file join $dir model_params.txt]
    model_blocks::write_parameters $parameter_path $parameters
    set model_folder [file join $dir model]
    set program [model_blocks::compile_model $model_folder]
    set codes [model_blocks::convert $program $model_folder $parameter_path $model_seed [sine]]
    file copy -force [file join $model_folder codes.txt] [file join $dir model_codes.txt]
    set figures [spectrum::analyze $codes]
    if {[dict get $figures fundamental_bin] != $bin} {
        error "model_sndr: the largest bin is [dict get $figures fundamental_bin], not the tone's $bin"
    }

    # FIGURES
    foreach name {sndr_db sfdr_db enob_bits} {
        puts [format "%s = %.2f" $name [dict get $figures $name]]
    }
    puts [format "spur_bin = %d" [dict get $figures spur_bin]]
    puts [format "array_seed = %d" $array_seed]
    puts [format "model_seed = %d" $model_seed]
    puts [format "group_deviation_pct = %.4f" $deviation]
    puts [format "noise_uv = %.1f" [expr {1e6 * $noise}]]
    puts [format "offset_mv = %.3f" [expr {1e3 * $offset}]]
    puts [format "ktc_uv = %.1f" [expr {1e6 * sqrt(2.0) * $sampled}]]
    puts [format "plate_pf = %.4f" [expr {1e12 * $plate}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_sndr::main} message]} {
        puts stderr $message
        exit 1
    }
}
