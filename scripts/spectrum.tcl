package require math::fourier
source [file join [file dirname [file normalize [info script]]] post_input.tcl]

namespace eval spectrum {
    variable least_points 64
    variable code_count 1024
    variable floor_db -300.0
}

# Single-sided power of each bin from 0 to N/2, in the square of the record's
# unit. math::fourier::dft takes the FFT when N is a power of two.
proc spectrum::powers {values} {
    set count [llength $values]
    if {$count < 2} {
        error "spectrum: needs two or more samples, got $count"
    }
    set half [expr {$count / 2}]
    set scale [expr {double($count) ** 2}]
    set powers {}
    set bin 0
    foreach term [lrange [math::fourier::dft $values] 0 $half] {
        lassign $term real imaginary
        set power [expr {($real ** 2 + $imaginary ** 2) / $scale}]
        if {$bin != 0 && 2 * $bin != $count} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
        incr bin
    }
    return $powers
}

proc spectrum::decibels {ratio} {
    variable floor_db
    if {$ratio <= 0} {
        return $floor_db
    }
    return [expr {max($floor_db, 10.0 * log10($ratio))}]
}

# RECORD
# One output code a line, and lines starting with # are comments. The length
# must be a power of two, so the DFT is the FFT.
proc spectrum::read_codes {path} {
    variable least_points
    variable code_count
    set text [post_input::read $path spectrum {code record}]

    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is integer -strict $line] || $line < 0 || $line >= $code_count} {
            error "spectrum: line $number of $path is no code of the converter: '$line'"
        }
        lappend codes $line
    }

    set count [llength $codes]
    if {$count < $least_points} {
        error "spectrum: $path holds $count codes, fewer than $least_points"
    }
    if {$count & ($count - 1)} {
        error "spectrum: $path holds $count codes, not a power of two"
    }
    return $codes
}

# SNDR AND SFDR
# The tone is the largest bin above DC. Everything else up to N/2 is noise and
# distortion, and the largest of it is the worst spur.
proc spectrum::analyze {values} {
    set powers [spectrum::powers $values]
    set last [expr {[llength $powers] - 1}]

    set fundamental 1
    for {set bin 2} {$bin <= $last} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $fundamental]} {
            set fundamental $bin
        }
    }
    set signal [lindex $powers $fundamental]

    set rest 0.0
    set spur_bin 0
    set spur 0.0
    for {set bin 1} {$bin <= $last} {incr bin} {
        if {$bin == $fundamental} {
            continue
        }
        set power [lindex $powers $bin]
        set rest [expr {$rest + $power}]
        if {$power > $spur} {
            set spur $power
            set spur_bin $bin
        }
    }
    if {$signal <= $rest} {
        error "spectrum: no tone stands above the rest of the record"
    }

    set sndr [expr {-[decibels [expr {$rest / $signal}]]}]
    return [dict create \
        sndr_db $sndr \
        sfdr_db [expr {-[decibels [expr {$spur / $signal}]]}] \
        enob_bits [expr {($sndr - 1.76) / 6.02}] \
        spur_bin $spur_bin \
        fundamental_bin $fundamental \
        amplitude [expr {sqrt(2.0 * $signal)}]]
}

proc spectrum::main {argv} {
    set path [post_input::path $argv model_codes.txt spectrum]
    set figures [analyze [read_codes $path]]
    foreach name {sndr_db sfdr_db enob_bits} {
        puts [format "%s = %.2f" $name [dict get $figures $name]]
    }
    puts [format "fundamental_bin = %d" [dict get $figures fundamental_bin]]
    puts [format "spur_bin = %d" [dict get $figures spur_bin]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
