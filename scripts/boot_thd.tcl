source [file join [file dirname [file normalize [info script]]] post_input.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval boot_thd {
    variable least_samples 16
    variable orders {2 3 4 5}
}

# ngspice can write nan and inf, which Tcl takes as doubles.
proc boot_thd::finite {text} {
    if {![string is double -strict $text] || [catch {expr {abs($text)}} size]} {
        return 0
    }
    return [expr {$size < 1e300}]
}

proc boot_thd::read_record {path} {
    variable least_samples
    set text [post_input::read $path boot_thd {record}]

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![finite [lindex $fields 0]] || ![finite [lindex $fields 1]]} {
            error "boot_thd: line $number of $path is not a time and a value: '[string trim $line]'"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }

    set count [llength $values]
    if {$count < $least_samples} {
        error "boot_thd: $path holds $count samples, fewer than $least_samples"
    }

    # EVEN SPACING
    set period [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$period <= 0} {
        error "boot_thd: sample times in $path do not increase"
    }
    for {set index 1} {$index < $count} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($step - $period) > 0.01 * $period} {
            error "boot_thd: sample $index of $path is off the even grid of $period s"
        }
    }
    return $values
}

proc boot_thd::alias {frequency count} {
    set bin [expr {$frequency % $count}]
    if {2 * $bin > $count} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

proc boot_thd::analyze {values} {
    variable orders
    set count [llength $values]
    set powers [spectrum::powers $values]

    # FUNDAMENTAL
    set fundamental 1
    for {set bin 2} {$bin < [llength $powers]} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $fundamental]} {
            set fundamental $bin
        }
    }
    set signal [lindex $powers $fundamental]
    set rest 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $fundamental} {
            set rest [expr {$rest + [lindex $powers $bin]}]
        }
    }
    if {$signal <= $rest} {
        error "boot_thd: no tone stands above the rest of the record"
    }

    # HARMONICS
    # Two orders that fold into one bin share its power, so the bin counts once
    # in the sum and the lower order is named as the worst.
    set counted [dict create]
    set worst_order 0
    set worst_power -1.0
    foreach order $orders {
        set bin [alias [expr {$order * $fundamental}] $count]
        if {$bin == 0 || $bin == $fundamental} {
            error "boot_thd: harmonic $order of bin $fundamental folds onto [expr {$bin == 0 ? {DC} : {the fundamental}}] in $count samples"
        }
        set power [lindex $powers $bin]
        dict set counted $bin $power
        if {$power > $worst_power} {
            set worst_power $power
            set worst_order $order
        }
    }
    set distortion 0.0
    foreach power [dict values $counted] {
        set distortion [expr {$distortion + $power}]
    }

    return [dict create \
        thd_dbc [spectrum::decibels [expr {$distortion / $signal}]] \
        worst_harmonic_dbc [spectrum::decibels [expr {$worst_power / $signal}]] \
        worst_order $worst_order \
        sinad_db [expr {-[spectrum::decibels [expr {$rest / $signal}]]}] \
        fundamental_v [expr {sqrt(2.0 * $signal)}] \
        fundamental_bin $fundamental]
}

proc boot_thd::main {argv} {
    set path [post_input::path $argv boot_thd_record.txt boot_thd]
    set figures [analyze [read_record $path]]
    foreach name {thd_dbc worst_harmonic_dbc sinad_db} {
        puts [format "%s = %.2f" $name [dict get $figures $name]]
    }
    puts [format "worst_order = %d" [dict get $figures worst_order]]
    puts [format "fundamental_v = %.4f" [dict get $figures fundamental_v]]
    puts [format "fundamental_bin = %d" [dict get $figures fundamental_bin]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {boot_thd::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
