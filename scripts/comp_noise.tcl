source [file join [file dirname [file normalize [info script]]] post_input.tcl]

namespace eval comp_noise {
    variable nodes {f s l}
    variable sums {f f_off s_idle s l l_off sl}
    variable parts {preamp intermediate latch tail reset}
}

proc comp_noise::number {value what path} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "comp_noise: $what is not a number in $path: '$value'"
    }
    return $value
}

proc comp_noise::read_estimate {path} {
    variable nodes
    variable sums
    set text [post_input::read $path comp_noise estimate]

    set data [dict create injection {} density {}]
    set complete 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set fields [lassign $fields key]
        switch -- $key {
            void {
                error "comp_noise: the deck voided the estimate (see run.log)"
            }
            complete {
                set complete 1
            }
            gain - t_obs - balance - sampled - capacitance {
                if {[llength $fields] != 1} {
                    error "comp_noise: '$key' needs one value in $path"
                }
                dict set data $key [number [lindex $fields 0] $key $path]
            }
            injection {
                if {[llength $fields] != 6} {
                    error "comp_noise: injection line with [llength $fields] fields in $path"
                }
                lassign $fields node index instant charge delta step
                if {$node ni $nodes} {
                    error "comp_noise: injection on unknown node '$node' in $path"
                }
                foreach name {index instant charge delta step} {
                    number [set $name] "injection $node $name" $path
                }
                if {$charge <= 0} {
                    error "comp_noise: injection $node $index has no charge"
                }
                dict set data injection $node [expr {int($index)}] [list $instant $charge $delta $step]
            }
            reset_density {
                if {[llength $fields] != 1 + [llength $sums]} {
                    error "comp_noise: reset density line with [llength $fields] fields in $path"
                }
                foreach value $fields {
                    number $value "reset density" $path
                }
                dict set data reset_density $fields
            }
            density {
                if {[llength $fields] != 2 + [llength $sums]} {
                    error "comp_noise: density line with [llength $fields] fields in $path"
                }
                set values [lassign $fields index instant]
                number $index "density index" $path
                number $instant "density instant" $path
                set row [dict create instant $instant]
                foreach sum $sums value $values {
                    dict set row $sum [number $value "density $sum" $path]
                    if {$value < 0} {
                        error "comp_noise: density $sum is negative at $instant"
                    }
                }
                dict set data density [expr {int($index)}] $row
            }
            default {
                error "comp_noise: unknown line '$key' in $path"
            }
        }
    }
    if {!$complete} {
        error "comp_noise: the estimate in $path is incomplete"
    }
    foreach key {gain t_obs balance sampled capacitance} {
        if {![dict exists $data $key]} {
            error "comp_noise: $key is missing from $path"
        }
    }
    if {[dict get $data capacitance] <= 0} {
        error "comp_noise: no capacitance on the top plate in $path"
    }
    if {[dict get $data gain] <= 0} {
        error "comp_noise: the split does not follow the input (gain [dict get $data gain])"
    }
    return $data
}

# The devices' densities from the seven sums of one instant. M7's current
# enters S and leaves L, so it cancels in the S plus L sum.
proc comp_noise::devices {row} {
    variable sums
    foreach sum $sums {
        set $sum [dict get $row $sum]
    }
    set m7 [expr {($s + $l - $sl) / 2.0}]
    set result [dict create]
    foreach {device value reference} [list \
            m1 $f_off $f \
            m3 [expr {$f - $f_off}] $f \
            m7 $m7 [expr {max($s, $l, $sl)}] \
            mk1 [expr {$s_idle - $m7}] $s_idle \
            m11 [expr {$s - $s_idle}] $s \
            m9 [expr {$l_off - $m7}] $l_off \
            m13 [expr {$l - $l_off}] $l] {
        # Devices that are off leave small negative remainders.
        if {$value < -0.02 * $reference} {
            error "comp_noise: $device density [format %.3g $value] is negative at [dict get $row instant]"
        }
        dict set result $device [expr {max(0.0, $value)}]
    }
    return $result
}

# Trapezoids on a log scale where both ends are positive, so a sensitivity
# that grows exponentially in regeneration is not overrated.
proc comp_noise::integrate {times values} {
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set span [expr {$t1 - $t0}]
        if {$span <= 0} {
            error "comp_noise: instants out of order at $t0"
        }
        if {$v0 > 0 && $v1 > 0 && abs(log($v1 / $v0)) > 1e-6} {
            set total [expr {$total + $span * ($v1 - $v0) / log($v1 / $v0)}]
        } else {
            set total [expr {$total + $span * ($v0 + $v1) / 2.0}]
        }
    }
    return $total
}

proc comp_noise::estimate {data} {
    variable nodes
    variable parts
    set densities [dict get $data density]
    set count [dict size $densities]
    if {$count < 2} {
        error "comp_noise: needs two or more instants, has $count"
    }
    foreach node $nodes {
        if {![dict exists $data injection $node]} {
            error "comp_noise: no injection on $node"
        }
    }

    # SENSITIVITIES AND WEIGHTED DENSITIES
    set times {}
    foreach part $parts {
        set integrand($part) {}
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $densities $index]} {
            error "comp_noise: density $index is missing"
        }
        set row [dict get $densities $index]
        set instant [dict get $row instant]
        foreach node $nodes {
            if {![dict exists $data injection $node $index]} {
                error "comp_noise: injection $node $index is missing"
            }
            lassign [dict get $data injection $node $index] at charge delta step
            if {abs($at - $instant) > 1e-3 * abs($instant)} {
                error "comp_noise: injection $node $index is at $at, its density at $instant"
            }
            set h($node) [expr {$delta / (2.0 * $charge)}]
        }
        set device [devices $row]
        dict with device {}
        lappend times $instant
        lappend integrand(preamp) [expr {$m1 * $h(f) ** 2}]
        lappend integrand(intermediate) [expr {$mk1 * $h(s) ** 2}]
        lappend integrand(latch) [expr {$m7 * ($h(l) - $h(s)) ** 2 + $m9 * $h(l) ** 2}]
        lappend integrand(tail) [expr {$m11 * $h(s) ** 2}]
        lappend integrand(reset) [expr {$m3 * $h(f) ** 2 + $m13 * $h(l) ** 2}]
    }
    foreach node $nodes {
        if {[dict size [dict get $data injection $node]] != $count} {
            error "comp_noise: $node has [dict size [dict get $data injection $node]] injections for $count instants"
        }
    }

    # VARIANCES OF THE SPLIT
    # Both sides add, and the one-sided density is twice the two-sided one,
    # so the integral of S h^2 is the variance.
    foreach part $parts {
        set variance($part) [integrate $times $integrand($part)]
    }
    set sampled [dict get $data sampled]
    set variance(reset) [expr {$variance(reset) + $sampled ** 2}]

    # INPUT REFERRED
    set gain [dict get $data gain]
    set result [dict create]
    set total 0.0
    foreach part $parts {
        dict set result ${part}_uv [expr {1e6 * sqrt($variance($part)) / $gain}]
        set total [expr {$total + $variance($part)}]
    }
    dict set result sampled_uv [expr {1e6 * $sampled / $gain}]
    dict set result noise_uv [expr {1e6 * sqrt($total) / $gain}]
    return $result
}

# ngspice falls back to a transient operating point when gmin and source
# stepping fail, and the run goes on from a state that need not be a DC
# solution, so its log is read for that and for a stalled transient.
proc comp_noise::check_log {path} {
    set text [post_input::read $path comp_noise {simulation log}]
    foreach {pattern what} {
        {transient op started} {fell back to a transient operating point}
        {source stepping failed} {found no operating point}
        {timestep too small} {stalled in a transient}
        {singular matrix} {met a singular matrix}
    } {
        if {[string first $pattern [string tolower $text]] >= 0} {
            error "comp_noise: the run $what (see $path)"
        }
    }
}

# The tracking kT/C of the two plates, each of the measured capacitance.
proc comp_noise::ktc {capacitance celsius} {
    if {$capacitance <= 0 || $celsius < -273.15} {
        error "comp_noise: no kT/C for $capacitance F at $celsius C"
    }
    expr {1e6 * sqrt(2 * 1.380649e-23 * ($celsius + 273.15) / $capacitance)}
}

proc comp_noise::main {argv} {
    global env
    set path [post_input::path $argv estimate.txt comp_noise]
    if {![info exists env(SIGNOFF_TEMP)]} {
        error "comp_noise: SIGNOFF_TEMP is not set, so kT/C has no temperature"
    }
    set data [read_estimate $path]
    check_log [file join [file dirname $path] run.log]
    set figures [estimate $data]
    dict set figures ktc_uv [ktc [dict get $data capacitance] $env(SIGNOFF_TEMP)]
    foreach name {preamp_uv intermediate_uv latch_uv tail_uv reset_uv sampled_uv noise_uv ktc_uv} {
        puts [format "%s = %.2f" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {comp_noise::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
