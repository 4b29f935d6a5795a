source [file join [file dirname [file normalize [info script]]] post_input.tcl]

namespace eval dc_fit {
    variable inputs 8
    variable full_scale_mv 2400.0
    variable code_count 1024
}

proc dc_fit::read_log {path} {
    variable inputs
    variable code_count
    set text [post_input::read $path dc_fit {bench log}]

    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(code|vin)([0-9]+)(_mv)?\s*=\s*(\S*)\s*$} $line -> kind index unit value]} {
            dict set found $kind$index $value
        }
    }

    set result [dict create inputs {} codes {}]
    for {set index 1} {$index <= $inputs} {incr index} {
        foreach kind {vin code} {
            if {![dict exists $found $kind$index]} {
                error "dc_fit: $kind$index is missing from $path"
            }
            set value [dict get $found $kind$index]
            if {![string is double -strict $value]} {
                error "dc_fit: $kind$index is not a number in $path: '$value'"
            }
        }
        set code [dict get $found code$index]
        if {$code != round($code) || $code < 0 || $code >= $code_count} {
            error "dc_fit: code$index is no code of the converter: $code"
        }
        dict lappend result inputs [dict get $found vin$index]
        dict lappend result codes [expr {int(round($code))}]
    }
    return $result
}

proc dc_fit::fit {inputs codes} {
    variable full_scale_mv
    variable code_count
    set count [llength $inputs]
    if {$count < 2 || $count != [llength $codes]} {
        error "dc_fit: needs two or more inputs with one code each"
    }

    # LEAST SQUARES
    set mean_input 0.0
    set mean_code 0.0
    foreach input $inputs code $codes {
        set mean_input [expr {$mean_input + $input / double($count)}]
        set mean_code [expr {$mean_code + $code / double($count)}]
    }
    set covariance 0.0
    set variance 0.0
    foreach input $inputs code $codes {
        set covariance [expr {$covariance + ($input - $mean_input) * ($code - $mean_code)}]
        set variance [expr {$variance + ($input - $mean_input) ** 2}]
    }
    if {$variance == 0} {
        error "dc_fit: every input is the same, so no slope can be fitted"
    }
    set slope [expr {$covariance / $variance}]
    set intercept [expr {$mean_code - $slope * $mean_input}]

    # WORST CODE
    set worst 0.0
    foreach input $inputs code $codes {
        set distance [expr {abs($code - ($intercept + $slope * $input))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }

    set ideal_slope [expr {$code_count / $full_scale_mv}]
    return [dict create \
        fit_error_lsb $worst \
        gain_error_pct [expr {100.0 * ($slope / $ideal_slope - 1.0)}] \
        offset_lsb [expr {$intercept - $code_count / 2.0}]]
}

proc dc_fit::main {argv} {
    set path [post_input::path $argv run.log dc_fit]
    set data [read_log $path]
    set figures [fit [dict get $data inputs] [dict get $data codes]]
    foreach name {fit_error_lsb gain_error_pct offset_lsb} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dc_fit::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
