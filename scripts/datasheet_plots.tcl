# Data for the datasheet's curves, taken from one run of signoff on
# signoff/nemra_sar.toml: the model's spectrum and its transfer and INL at tt,
# and the comparator offsets of the tt samples. gnuplot draws them with
# scripts/datasheet_plots.gp.

source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval datasheet_plots {
    variable full_scale 2.4          ;# V, differential
    variable codes 1024
    variable ramp_steps 8            ;# ramp points per LSB
    variable ramp_end 1.25           ;# V, beyond full scale at every corner
    variable sample_rate_khz 1000.0
}

proc datasheet_plots::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# SPECTRUM
# dBFS of each bin of the 4096 model codes, full scale being a sine from
# code 0 to code 1023.
proc datasheet_plots::spectrum {run out} {
    variable codes
    variable sample_rate_khz
    set values [spectrum::read_codes [file join $run spec model_sndr tt model_codes.txt]]
    set count [llength $values]
    set full [expr {($codes / 2.0) ** 2 / 2.0}]
    set lines {}
    set bin 0
    foreach power [spectrum::powers $values] {
        if {$bin > 0} {
            lappend lines [format "%.4f %.2f" [expr {$bin * $sample_rate_khz / $count}] \
                [spectrum::decibels [expr {$power / $full}]]]
        }
        incr bin
    }
    write_lines [file join $out spectrum.dat] $lines
    return [spectrum::analyze $values]
}

# TRANSFER AND INL
# The model runs with model_sndr's tt parameters (the mismatch sample of both
# arrays) and with both noise terms at zero, on a ramp of 8 points an LSB.
# Each code's lower transition is the first ramp point that reaches it, and
# the INL is its distance from the straight line fitted to all transitions.
proc datasheet_plots::transfer {run out} {
    variable full_scale
    variable codes
    variable ramp_steps
    variable ramp_end
    set lsb [expr {$full_scale / $codes}]

    set lines {}
    foreach line [split [post_input::read [file join $run spec model_sndr tt model_params.txt] \
            datasheet_plots {model parameters}] \n] {
        if {[regexp {^(noise|ktc)\s} $line]} {
            continue
        }
        lappend lines $line
    }
    set folder [file join $out model]
    file mkdir $folder
    set parameters [file join $folder noiseless_params.txt]
    write_lines $parameters $lines

    set step [expr {$lsb / $ramp_steps}]
    set inputs {}
    for {set input -$ramp_end} {$input <= $ramp_end} {set input [expr {$input + $step}]} {
        lappend inputs $input
    }
    set results [model_blocks::convert [model_blocks::compile_model $folder] $folder $parameters 1 $inputs]

    set lines {}
    set transitions [dict create]
    set previous -1
    foreach input $inputs code $results {
        lappend lines [format "%.6f %d" $input $code]
        if {$code < $previous} {
            error "datasheet_plots: the model's code fell from $previous to $code at $input V"
        }
        for {set level [expr {$previous + 1}]} {$level <= $code} {incr level} {
            if {$level > 0} {
                dict set transitions $level $input
            }
        }
        set previous $code
    }
    write_lines [file join $out transfer.dat] $lines
    if {[dict size $transitions] != $codes - 1} {
        error "datasheet_plots: the ramp reached [dict size $transitions] of [expr {$codes - 1}] transitions"
    }

    # BEST-FIT LINE
    set count [dict size $transitions]
    set mean_code 0.0
    set mean_input 0.0
    dict for {level input} $transitions {
        set mean_code [expr {$mean_code + $level / double($count)}]
        set mean_input [expr {$mean_input + $input / double($count)}]
    }
    set covariance 0.0
    set variance 0.0
    dict for {level input} $transitions {
        set covariance [expr {$covariance + ($level - $mean_code) * ($input - $mean_input)}]
        set variance [expr {$variance + ($level - $mean_code) ** 2}]
    }
    set slope [expr {$covariance / $variance}]

    set lines {}
    set worst 0.0
    dict for {level input} $transitions {
        set fitted [expr {$mean_input + $slope * ($level - $mean_code)}]
        set inl [expr {($input - $fitted) / $slope}]
        set worst [expr {max($worst, abs($inl))}]
        lappend lines [format "%d %.4f" $level $inl]
    }
    write_lines [file join $out inl.dat] $lines
    return [dict create inl_lsb $worst gain_error_pct [expr {100.0 * ($lsb / $slope - 1.0)}]]
}

# OFFSET SAMPLES
proc datasheet_plots::offsets {run out} {
    set logs [lsort [glob -nocomplain [file join $run spec comp_offset tt_sample_* run.log]]]
    if {[llength $logs] == 0} {
        error "datasheet_plots: no comp_offset samples under $run"
    }
    set lines {}
    foreach log $logs {
        set text [post_input::read $log datasheet_plots {offset log}]
        if {![regexp -line {^offset_mv\s*=\s*(\S+)\s*$} $text -> value]
                || ![string is double -strict $value]} {
            error "datasheet_plots: no offset_mv in $log"
        }
        lappend lines [format "%.4f" $value]
    }
    write_lines [file join $out offset.dat] $lines
    return [llength $lines]
}

proc datasheet_plots::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/datasheet_plots.tcl SIGNOFF_RUN FOLDER"
    }
    lassign $argv run out
    file mkdir $out
    set figures [spectrum $run $out]
    puts [format "spectrum: sndr %.2f dB, sfdr %.2f dB" [dict get $figures sndr_db] [dict get $figures sfdr_db]]
    set figures [transfer $run $out]
    puts [format "transfer: largest INL %.3f LSB, gain error %.2f%%" \
        [dict get $figures inl_lsb] [dict get $figures gain_error_pct]]
    puts "offset: [offsets $run $out] samples"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet_plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
