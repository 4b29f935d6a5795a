source [file join [file dirname [file normalize [info script]]] comp_noise.tcl]

namespace eval noise_xcheck {
    variable step 20e-12           ;# trrandom step, white to about 25 GHz
    variable multiples {-1.5 -0.5 0.5 1.5}
    variable runs 50               ;# decisions at each input
    variable comparator xstage.xcore.xcomparator

    # Each device's drain and source, one side. The mirrored device takes
    # the same density on the other side's nets.
    variable devices {
        m1  {fp tail}  m2  {fn tail}
        m3  {vdd fp}   m4  {vdd fn}
        mk1 {sp 0}     mk2 {sn 0}
        m7  {lp sp}    m8  {ln sn}
        m9  {vdd lp}   m10 {vdd ln}
        m11 {sp 0}     m12 {sn 0}
        m13 {vdd lp}   m14 {vdd ln}
    }
    variable densities {m1 m1 m2 m1 m3 m3 m4 m3 mk1 mk1 mk2 mk1 m7 m7 m8 m7
                        m9 m9 m10 m9 m11 m11 m12 m11 m13 m13 m14 m13}
}

proc noise_xcheck::net {name} {
    variable comparator
    if {$name in {vdd 0}} {
        return $name
    }
    return $comparator.$name
}

# SOURCES
# A PWL corner that falls within a femtosecond or so of a trrandom step
# stops the transient with a timestep too small, so every corner is moved
# to the middle of its step.
proc noise_xcheck::between_steps {time start} {
    variable step
    expr {$start + (floor(($time - $start) / $step) + 0.5) * $step}
}

# A PWL envelope of each device's density along the trajectory, from the
# reset state through t_obs, times a unit Gaussian stepped every step.
proc noise_xcheck::sources {estimate_path} {
    variable step
    variable multiples
    variable runs
    variable devices
    variable densities
    set data [comp_noise::read_estimate $estimate_path]
    set figures [comp_noise::estimate $data]
    if {![dict exists $data reset_density]} {
        error "noise_xcheck: $estimate_path has no reset density"
    }
    set reset [lassign [dict get $data reset_density] reset_instant]
    set reset_row [dict create instant $reset_instant]
    foreach sum $comp_noise::sums value $reset {
        dict set reset_row $sum $value
    }

    # The envelope is zero until the window opens, so the operating point of
    # every run sees no current, whatever value the last run's draw left.
    set start [expr {$reset_instant - 0.5e-9}]
    set times [list [expr {$start + $step / 2.0}] $reset_instant]
    set rows [list $reset_row $reset_row]
    set count [dict size [dict get $data density]]
    for {set index 0} {$index < $count} {incr index} {
        set row [dict get $data density $index]
        lappend times [dict get $row instant]
        lappend rows $row
    }
    set t_end [expr {[dict get $data t_obs] + 1e-9}]
    lappend times $t_end
    lappend rows [lindex $rows end]

    set estimate_uv [dict get $figures noise_uv]
    set lines [list "* Device noise for benches/noise_xcheck.sp, written by scripts/noise_xcheck.tcl" \
        "* from $estimate_path (noise_uv [format %.1f $estimate_uv])"]
    set index 0
    foreach multiple $multiples {
        incr index
        set level [expr {[dict get $data balance] + $multiple * $estimate_uv * 1e-6}]
        lappend lines "vxcheck_level$index xcheck_level$index 0 [format %.4e $level]"
    }
    lappend lines "vxcheck_runs xcheck_runs 0 $runs"
    lappend lines "vxcheck_end xcheck_end 0 [format %.4e $t_end]"

    foreach row $rows {
        lappend device_rows [comp_noise::devices $row]
    }
    foreach {device nodes} $devices {
        set source [dict get $densities $device]
        set points [list 0 0 [format %.6e [expr {$start - $step / 2.0}]] 0]
        set last [expr {$start - $step / 2.0}]
        foreach time $times device_row $device_rows {
            set sigma [expr {sqrt([dict get $device_row $source] / (2.0 * $step))}]
            set time [between_steps $time $start]
            if {$time <= $last} {
                error "noise_xcheck: instants closer than one step at $time"
            }
            set last $time
            lappend points [format %.6e $time] [format %.4e $sigma]
        }
        lassign $nodes drain other
        lappend lines "venv_$device xcheck_env_$device 0 pwl($points)"
        lappend lines "vunit_$device xcheck_unit_$device 0 dc 0 trrandom(2 $step [format %.6e $start] 1 0)"
        lappend lines "bnoise_$device [net $drain] [net $other] i=v(xcheck_unit_$device)*v(xcheck_env_$device)"
    }
    return [join $lines \n]\n
}

# FIT
# Numerical Recipes' erfc, fractional error below 1.2e-7.
proc noise_xcheck::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set value [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196
        + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398
        + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    if {$x < 0} {
        return [expr {2.0 - $value}]
    }
    return $value
}

proc noise_xcheck::log_likelihood {levels mean sigma} {
    set total 0.0
    foreach {input ones count} $levels {
        set z [expr {($input - $mean) / ($sigma * sqrt(2.0))}]
        set high [expr {0.5 * [erfc [expr {-$z}]]}]
        set low [expr {0.5 * [erfc $z]}]
        if {$ones > 0} {
            set total [expr {$total + $ones * log(max($high, 1e-300))}]
        }
        if {$count - $ones > 0} {
            set total [expr {$total + ($count - $ones) * log(max($low, 1e-300))}]
        }
    }
    return $total
}

# The best mean for one sigma, by golden section between the outer inputs.
proc noise_xcheck::best_mean {levels sigma low high} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    for {set iteration 0} {$iteration < 80} {incr iteration} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[log_likelihood $levels $c $sigma] > [log_likelihood $levels $d $sigma]} {
            set b $d
        } else {
            set a $c
        }
    }
    set mean [expr {($a + $b) / 2.0}]
    return [list $mean [log_likelihood $levels $mean $sigma]]
}

# Maximum likelihood of an erf in the input, with the sigma's 95% interval
# from the profile likelihood (a fall of 1.92).
proc noise_xcheck::fit {levels} {
    set inputs {}
    set mixed 0
    foreach {input ones count} $levels {
        if {$count <= 0 || $ones < 0 || $ones > $count} {
            error "noise_xcheck: $ones of $count decisions at $input"
        }
        lappend inputs $input
        if {$ones > 0 && $ones < $count} {
            incr mixed
        }
    }
    if {[llength $inputs] < 2} {
        error "noise_xcheck: needs two or more inputs"
    }
    if {$mixed == 0} {
        error "noise_xcheck: no input gave both decisions, so sigma is not measured"
    }
    set low [tcl::mathfunc::min {*}$inputs]
    set high [tcl::mathfunc::max {*}$inputs]
    set span [expr {$high - $low}]
    if {$span <= 0} {
        error "noise_xcheck: every input is the same"
    }

    # PROFILE ON A LOG GRID
    set points 400
    set smallest [expr {$span / 1000.0}]
    set largest [expr {$span * 20.0}]
    set best -1e300
    set profile {}
    for {set index 0} {$index < $points} {incr index} {
        set sigma [expr {$smallest * ($largest / $smallest) ** ($index / double($points - 1))}]
        lassign [best_mean $levels $sigma [expr {$low - $span}] [expr {$high + $span}]] mean likelihood
        lappend profile $sigma $likelihood
        if {$likelihood > $best} {
            set best $likelihood
            set best_sigma $sigma
            set best_mean $mean
            set best_index $index
        }
    }
    if {$best_index == 0 || $best_index == $points - 1} {
        error "noise_xcheck: the likelihood peaks at the edge of the sigma range"
    }
    set inside {}
    foreach {sigma likelihood} $profile {
        if {$best - $likelihood <= 1.92} {
            lappend inside $sigma
        }
    }
    if {[lindex $inside 0] <= $smallest || [lindex $inside end] >= $largest} {
        error "noise_xcheck: the 95% interval reaches the edge of the sigma range"
    }
    return [dict create sigma $best_sigma mean $best_mean \
        sigma_low [lindex $inside 0] sigma_high [lindex $inside end]]
}

proc noise_xcheck::read_decisions {path} {
    set text [post_input::read $path noise_xcheck decisions]
    set levels {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[lindex $fields 0] eq "void"} {
            error "noise_xcheck: the deck voided the decisions (see run.log)"
        }
        if {[lindex $fields 0] ne "decision" || [llength $fields] != 4} {
            error "noise_xcheck: unreadable line in $path: '$line'"
        }
        lassign $fields key input ones count
        foreach name {input ones count} {
            comp_noise::number [set $name] "decision $name" $path
        }
        if {$ones != round($ones) || $count != round($count)} {
            error "noise_xcheck: decisions are not counts in $path: '$line'"
        }
        lappend levels $input [expr {int($ones)}] [expr {int($count)}]
    }
    return $levels
}

proc noise_xcheck::main {argv} {
    if {[lindex $argv 0] eq "sources"} {
        if {[llength $argv] != 3} {
            error "noise_xcheck: sources ESTIMATE OUTPUT"
        }
        set text [sources [lindex $argv 1]]
        set channel [open [lindex $argv 2] w]
        puts -nonewline $channel $text
        close $channel
        return
    }
    set path [post_input::path $argv decisions.txt noise_xcheck]
    set figures [fit [read_decisions $path]]
    puts [format "sigma_uv = %.1f" [expr {1e6 * [dict get $figures sigma]}]]
    puts [format "sigma_low_uv = %.1f" [expr {1e6 * [dict get $figures sigma_low]}]]
    puts [format "sigma_high_uv = %.1f" [expr {1e6 * [dict get $figures sigma_high]}]]
    puts [format "offset_uv = %.1f" [expr {1e6 * [dict get $figures mean]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_xcheck::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
