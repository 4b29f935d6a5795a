source [file join [file dirname [file normalize [info script]]] post_input.tcl]

namespace eval array_weights {
    variable groups {8 7 6 5 4 3 2 1 0 dummy}
    variable units {256 128 64 32 16 8 4 2 1 1}
    variable array_units 512
    variable bits 10
}

# ngspice can write nan and inf, which Tcl takes as doubles.
proc array_weights::capacitance {text} {
    if {![string is double -strict $text] || [catch {expr {abs($text)}} size]} {
        return 0
    }
    return [expr {$text > 0 && $size < 1e300}]
}

# RECORD
# One line per side and group, "p 8 1.39392E-12", with groups 8 to 0 and the
# dummy. Lines starting with * are comments.
proc array_weights::read_record {path} {
    variable groups
    set text [post_input::read $path array_weights {group record}]

    set record [dict create p {} n {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields side group value
        if {[llength $fields] != 3 || $side ni {p n} || $group ni $groups} {
            error "array_weights: line $number of $path is not a side, a group and a capacitance: '$line'"
        }
        if {![capacitance $value]} {
            error "array_weights: group $group of side $side in $path is no capacitance: '$value'"
        }
        if {[dict exists $record $side $group]} {
            error "array_weights: group $group of side $side appears twice in $path"
        }
        dict set record $side $group $value
    }

    foreach side {p n} {
        foreach group $groups {
            if {![dict exists $record $side $group]} {
                error "array_weights: group $group of side $side is missing from $path"
            }
        }
    }
    return $record
}

# WEIGHTS
# Each group moves the differential top-plate voltage by C/C_total of its own
# side on both sides, so its weight is the mean of the two ratios, scaled to
# LSB so that an ideal array gives 256, 128 ... 1. The list is in group order
# 8 to 0.
proc array_weights::weights {record} {
    variable groups
    variable array_units
    set totals {}
    foreach side {p n} {
        set total 0.0
        foreach group $groups {
            set total [expr {$total + [dict get $record $side $group]}]
        }
        dict set totals $side $total
    }

    set weights {}
    foreach group [lrange $groups 0 end-1] {
        set ratio_p [expr {[dict get $record p $group] / [dict get $totals p]}]
        set ratio_n [expr {[dict get $record n $group] / [dict get $totals n]}]
        lappend weights [expr {$array_units * ($ratio_p + $ratio_n) / 2.0}]
    }
    return $weights
}

# Largest relative deviation of any group of either side from its share of
# that side's total, in percent.
proc array_weights::group_deviation {record} {
    variable groups
    variable units
    variable array_units
    set worst 0.0
    foreach side {p n} {
        set total 0.0
        foreach group $groups {
            set total [expr {$total + [dict get $record $side $group]}]
        }
        set unit [expr {$total / $array_units}]
        foreach group $groups count $units {
            set deviation [expr {abs([dict get $record $side $group] / ($count * $unit) - 1.0)}]
            if {$deviation > $worst} {
                set worst $deviation
            }
        }
    }
    return [expr {100.0 * $worst}]
}

# TRANSFER
# The level at which the code changes from code-1 to code, for codes 1 to
# 1023, in LSB about the middle. The MSB is decided with the array at rest,
# and bit k is decided against groups 8 to k, each switched up or down by the
# bit above it. Codes code-1 and code part at their highest differing bit,
# whose decision sets the level.
proc array_weights::thresholds {weights} {
    variable bits
    if {[llength $weights] != $bits - 1} {
        error "array_weights: needs [expr {$bits - 1}] group weights, got [llength $weights]"
    }
    set levels {}
    for {set code 1} {$code < (1 << $bits)} {incr code} {
        set changed [expr {$code ^ ($code - 1)}]
        set top [expr {$bits - 1}]
        while {!(($changed >> $top) & 1)} {
            incr top -1
        }
        set level 0.0
        for {set group $top} {$group < $bits - 1} {incr group} {
            set sign [expr {(($code >> ($group + 1)) & 1) ? 1 : -1}]
            set weight [lindex $weights [expr {$bits - 2 - $group}]]
            set level [expr {$level + $sign * $weight}]
        }
        lappend levels $level
    }
    return $levels
}

# Largest distance of the levels from their least-squares line, in LSB of
# that line, so a gain error alone gives zero.
proc array_weights::inl {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "array_weights: needs three or more levels"
    }
    set mean_code [expr {($count + 1) / 2.0}]
    set mean_level 0.0
    foreach level $levels {
        set mean_level [expr {$mean_level + $level / double($count)}]
    }
    set covariance 0.0
    set variance 0.0
    set code 0
    foreach level $levels {
        incr code
        set covariance [expr {$covariance + ($code - $mean_code) * ($level - $mean_level)}]
        set variance [expr {$variance + ($code - $mean_code) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    if {$slope <= 0} {
        error "array_weights: the levels do not rise with the code"
    }

    set worst 0.0
    set code 0
    foreach level $levels {
        incr code
        set distance [expr {abs($level - $mean_level - $slope * ($code - $mean_code)) / $slope}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

proc array_weights::main {argv} {
    set path [post_input::path $argv array_groups.txt array_weights]
    set record [read_record $path]
    puts [format "inl_lsb = %.4f" [inl [thresholds [weights $record]]]]
    puts [format "group_deviation_pct = %.4f" [group_deviation $record]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {array_weights::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
