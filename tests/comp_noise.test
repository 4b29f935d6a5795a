package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_xcheck.tcl]
set cases [file join $root tests cases]
set boltzmann 1.380649e-23

proc case {name} {
    file join $::cases $name
}

# One estimate with constant sensitivities and densities over 2 ns: h of F,
# S and L, and the densities of M1 (preamp) and M9 (latch) on one side.
proc flat_estimate {h_f h_l m1 m9 {sampled 0.0}} {
    set data [dict create gain 100.0 t_obs 2e-9 balance 0.0 sampled $sampled injection {} density {}]
    foreach index {0 1 2} instant {0 1e-9 2e-9} {
        dict set data injection f $index [list $instant 1e-18 [expr {2e-18 * $h_f}] 1e-4]
        dict set data injection s $index [list $instant 1e-18 0.0 1e-4]
        dict set data injection l $index [list $instant 1e-18 [expr {2e-18 * $h_l}] 1e-4]
        dict set data density $index [dict create instant $instant \
            f $m1 f_off $m1 s_idle 0.0 s 0.0 l $m9 l_off $m9 sl $m9]
    }
    return $data
}

proc figure {figures name} {
    format %.1f [dict get $figures $name]
}

# INTEGRATION
test integrate-flat {a constant integrates to its value times the span} -body {
    format %.6g [comp_noise::integrate {0 1 3} {2.0 2.0 2.0}]
} -result 6

test integrate-exponential {an exponential is integrated exactly on a coarse grid} -body {
    set times {0 1 2 3}
    set values [lmap time $times {expr {exp(-2.0 * $time)}}]
    set exact [expr {(1 - exp(-6.0)) / 2.0}]
    expr {abs([comp_noise::integrate $times $values] / $exact - 1) < 1e-9}
} -result 1

test integrate-order {instants out of order fail} -body {
    comp_noise::integrate {0 2 1} {1 1 1}
} -returnCodes error -match glob -result {*out of order*}

# DEVICES FROM THE SUMS
test devices-known {each device's density comes back from the seven sums} -body {
    lassign {1.0 2.0 3.0 4.0 5.0 6.0 7.0} m1 m3 mk1 m7 m9 m11 m13
    set row [dict create instant 0 f [expr {$m1 + $m3}] f_off $m1 \
        s_idle [expr {$mk1 + $m7}] s [expr {$mk1 + $m7 + $m11}] \
        l [expr {$m7 + $m9 + $m13}] l_off [expr {$m7 + $m9}] \
        sl [expr {$mk1 + $m11 + $m9 + $m13}]]
    set result [comp_noise::devices $row]
    lmap device {m1 m3 mk1 m7 m9 m11 m13} {format %.3f [dict get $result $device]}
} -result {1.000 2.000 3.000 4.000 5.000 6.000 7.000}

test devices-negative {a sum that leaves a device clearly negative fails} -body {
    comp_noise::devices [dict create instant 1e-9 f 1.0 f_off 1.0 \
        s_idle 2.0 s 1.0 l 1.0 l_off 1.0 sl 1.0]
} -returnCodes error -match glob -result {*m11 density*negative*}

# KNOWN ANSWERS OF THE ESTIMATE
# S h^2 T = 1e-24 * 1e30 * 2e-9 = 2e-3 V^2 of split, over a gain of 100.
test estimate-preamp {a flat preamp density gives sqrt(S h^2 T) over the gain} -body {
    figure [comp_noise::estimate [flat_estimate 1e15 0 1e-24 0]] preamp_uv
} -result 447.2

test estimate-sampled {the sampled split is referred to the input and kept in the reset part} -body {
    set figures [comp_noise::estimate [flat_estimate 0 0 0 0 0.01]]
    list [figure $figures reset_uv] [figure $figures sampled_uv] [figure $figures noise_uv]
} -result {100.0 100.0 100.0}

test estimate-half-h {half the sensitivity halves the part} -body {
    figure [comp_noise::estimate [flat_estimate 5e14 0 1e-24 0]] preamp_uv
} -result 223.6

# PARTS IN BOTH ORDERS
test parts-preamp-larger {unequal parts add in rms with preamp the larger} -body {
    set figures [comp_noise::estimate [flat_estimate 1e15 1e15 4e-24 1e-24]]
    list [figure $figures preamp_uv] [figure $figures latch_uv] [figure $figures noise_uv]
} -result {894.4 447.2 1000.0}

test parts-latch-larger {unequal parts add in rms with the latch the larger} -body {
    set figures [comp_noise::estimate [flat_estimate 1e15 1e15 1e-24 4e-24]]
    list [figure $figures preamp_uv] [figure $figures latch_uv] [figure $figures noise_uv]
} -result {447.2 894.4 1000.0}

# ESTIMATE FILES
test file-good {a complete estimate file gives every part} -body {
    set figures [comp_noise::estimate [comp_noise::read_estimate [case comp_noise_estimate.txt]]]
    list [figure $figures preamp_uv] [figure $figures reset_uv] [figure $figures noise_uv]
} -result {447.2 100.0 458.3}

test file-missing {a file without the sampled line fails and names it} -body {
    comp_noise::read_estimate [case comp_noise_missing.txt]
} -returnCodes error -match glob -result {*sampled is missing*}

test file-garbled {a garbled density fails} -body {
    comp_noise::read_estimate [case comp_noise_garbled.txt]
} -returnCodes error -match glob -result {*density*}

test file-nan {a gain of nan fails} -body {
    comp_noise::read_estimate [case comp_noise_nan.txt]
} -returnCodes error -match glob -result {*gain is not a number*}

test file-void {a file that the deck voided fails} -body {
    comp_noise::read_estimate [case comp_noise_void.txt]
} -returnCodes error -match glob -result {*voided*}

test file-incomplete {a file without its last line fails} -body {
    comp_noise::read_estimate [case comp_noise_incomplete.txt]
} -returnCodes error -match glob -result {*incomplete*}

test file-short {a missing injection fails and names it} -body {
    comp_noise::estimate [comp_noise::read_estimate [case comp_noise_short.txt]]
} -returnCodes error -match glob -result {*injection l 1 is missing*}

test file-absent {an absent file fails} -body {
    comp_noise::read_estimate [case comp_noise_absent.txt]
} -returnCodes error -match glob -result {*no estimate*}

# TRACKING KT/C
test ktc-known {1 pF a side at 27 C gives sqrt(2kT/C)} -body {
    format %.1f [comp_noise::ktc 1e-12 27]
} -result 91.0

test ktc-none {no capacitance fails} -body {
    comp_noise::ktc 0 27
} -returnCodes error -match glob -result {*no kT/C*}

test file-no-capacitance {an estimate without a positive capacitance fails} -setup {
    set text [post_input::read [case comp_noise_estimate.txt] test estimate]
    set path [makeFile [string map {"capacitance 1e-12" "capacitance 0"} $text] comp_noise_zero.txt]
} -body {
    comp_noise::read_estimate $path
} -cleanup {
    removeFile comp_noise_zero.txt
} -returnCodes error -match glob -result {*no capacitance*}

# SIMULATION LOG
test log-clean {a log with a direct operating point passes} -body {
    comp_noise::check_log [case comp_noise_clean.log]
} -result {}

test log-fallback {a log with a transient operating point fails} -body {
    comp_noise::check_log [case comp_noise_fallback.log]
} -returnCodes error -match glob -result {*transient operating point*}

test log-absent {an absent log fails} -body {
    comp_noise::check_log [case comp_noise_absent.log]
} -returnCodes error -match glob -result {*no simulation log*}

# CROSS-CHECK FIT
# Counts of 50 decisions at 0.1 mV offset and 1 mV sigma, rounded.
test fit-known {the fitted sigma holds 1 mV inside its interval} -body {
    set figures [noise_xcheck::fit [noise_xcheck::read_decisions [case comp_noise_xcheck_decisions.txt]]]
    list [expr {abs([dict get $figures sigma] - 1e-3) < 0.1e-3}] \
        [expr {[dict get $figures sigma_low] < 1e-3 && [dict get $figures sigma_high] > 1e-3}]
} -result {1 1}

test fit-order {reversed inputs give the same sigma} -body {
    set levels [noise_xcheck::read_decisions [case comp_noise_xcheck_decisions.txt]]
    set reversed {}
    foreach {input ones count} $levels {
        set reversed [linsert $reversed 0 $input $ones $count]
    }
    expr {[format %.3g [dict get [noise_xcheck::fit $levels] sigma]]
          eq [format %.3g [dict get [noise_xcheck::fit $reversed] sigma]]}
} -result 1

test fit-unmixed {inputs that all decide one way fail} -body {
    noise_xcheck::fit {-1e-3 0 50 1e-3 50 50}
} -returnCodes error -match glob -result {*not measured*}

test fit-garbled {a garbled count fails} -body {
    noise_xcheck::read_decisions [case comp_noise_xcheck_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test fit-void {decisions that the deck voided fail} -body {
    noise_xcheck::read_decisions [case comp_noise_xcheck_void.txt]
} -returnCodes error -match glob -result {*voided*}

# CROSS-CHECK SOURCES
test sources-sized {each device's source is sized sqrt(S/(2 step)) from the estimate} -body {
    set text [noise_xcheck::sources [case comp_noise_estimate.txt]]
    set sigma [format %.4e [expr {sqrt(1e-24 / (2 * $noise_xcheck::step))}]]
    list [llength [regexp -all -inline {\nbnoise_} $text]] \
        [regexp "venv_m1 \[^\n\]* $sigma\\)" $text] \
        [regexp "venv_m2 \[^\n\]* $sigma\\)" $text]
} -result {14 1 1}

# SIMULATIONS
proc simulate {args} {
    set command [list signoff sim {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "signoff sim failed: $output"
    }
    return $output
}

# The deck takes the sampled part as comp_noise does, from .noise in the
# operating point integrated from 1 kHz to 1 THz.
test sampled-switch {a 1 pF capacitor behind an on switch samples about kT/C} -body {
    set out [file join $root build noise_cases sampled]
    set output [simulate [case comp_noise_ktc.toml] comp_noise_ktc --corner tt --out $out]
    if {![regexp {sampled_uv=([0-9.eE+-]+)} $output -> figure]} {
        error "no sampled_uv: $output"
    }
    set expected [expr {1e6 * sqrt($boltzmann * 300.15 / 1e-12)}]
    set ratio [expr {$figure / $expected}]
    expr {$ratio > 0.85 && $ratio < 1.1 ? "near" : "ratio $ratio"}
} -result near

# COMPARATOR COPIES
# The schematic comparator as it is, with C1 and C2 repeated, and with a DC
# source of +10 or -10 mV between INP and the gate of M1. The four runs go two
# at a time (TEST_JOBS at a time, where set) at tt, and each test reads the
# figures it needs from them.
set copies [dict create]

proc comparator_copy {name} {
    global root
    set netlist [file join $root build spice comparator.spice]
    set text [post_input::read $netlist comp_noise.test {comparator netlist}]
    set lines {}
    set edited 0
    foreach line [split $text \n] {
        switch -- $name {
            double_cf {
                lappend lines $line
                if {[regexp -nocase {^(XC\d+)( +(FP|FN) +VSS +sky130_fd_pr__cap_mim_m3_1 .*)$} $line -> device rest]} {
                    lappend lines "${device}_double$rest"
                    incr edited
                }
            }
            raised - lowered {
                if {[regexp {^(XM1\s+\S+\s+)(\S+)(.*)$} $line -> head gate rest]} {
                    set shift [expr {$name eq "raised" ? "10m" : "-10m"}]
                    lappend lines "vshift gate_shifted $gate $shift" "${head}gate_shifted$rest"
                    incr edited
                } else {
                    lappend lines $line
                }
            }
            default {
                error "no comparator copy named $name"
            }
        }
    }
    set expected [expr {$name eq "double_cf" ? 2 : 1}]
    if {$edited != $expected} {
        error "the $name copy edited $edited lines of $netlist, not $expected"
    }
    set copy [file join $root build noise_cases comparator_$name.spice]
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $copy
}

proc copy_figure {name figure} {
    global root copies
    if {[dict size $copies] == 0} {
        set config [case comp_noise_double_cf.toml]
        set jobs [list nominal [file join $root build spice comparator.spice]]
        foreach copy {double_cf raised lowered} {
            lappend jobs $copy [comparator_copy $copy]
        }
        set width [expr {[info exists ::env(TEST_JOBS)] ? $::env(TEST_JOBS) : 2}]
        for {set first 0} {$first < [llength $jobs]} {incr first [expr {2 * $width}]} {
            set runs {}
            foreach {job netlist} [lrange $jobs $first [expr {$first + 2 * $width - 1}]] {
                set out [file join $root build noise_cases copy_$job]
                lappend runs $job [open [list | signoff sim -D comparator=$netlist $config comp_noise \
                    --corner tt -j 1 --out $out 2>@1] r]
            }
            # Either run may miss the noise row, so only a missing figure fails here.
            foreach {job channel} $runs {
                dict set copies $job [read $channel]
                catch {close $channel}
            }
        }
    }
    set output [dict get $copies $name]
    if {![regexp "${figure}=(\[0-9.eE+-\]+)" $output -> value]} {
        error "no $figure in the $name run: $output"
    }
    return $value
}

test double-cf {doubling C_F lowers the preamp part by about sqrt(2)} -body {
    set ratio [expr {[copy_figure nominal preamp_uv] / [copy_figure double_cf preamp_uv]}]
    expr {$ratio > 1.2 && $ratio < 1.7 ? "about sqrt(2)" : "ratio $ratio"}
} -result {about sqrt(2)}

# The gate held 10 mV above INP acts as a larger input, so the balance falls
# by 10 mV over the top plates' share of the input (about 0.95).
test offset-raised-balance {+10 mV on the gate of M1 moves the balance by about -10.5 mV} -body {
    set shift [expr {([copy_figure raised balance_uv] - [copy_figure nominal balance_uv]) / 1e3}]
    expr {$shift > -11.5 && $shift < -9.5 ? "moved" : "shift $shift mV"}
} -result moved

test offset-lowered-balance {-10 mV on the gate of M1 moves the balance by about +10.5 mV} -body {
    set shift [expr {([copy_figure lowered balance_uv] - [copy_figure nominal balance_uv]) / 1e3}]
    expr {$shift > 9.5 && $shift < 11.5 ? "moved" : "shift $shift mV"}
} -result moved

test offset-raised-noise {+10 mV of offset keeps the noise within 10% of the nominal} -body {
    set ratio [expr {[copy_figure raised noise_uv] / [copy_figure nominal noise_uv]}]
    expr {abs($ratio - 1) < 0.1 ? "within" : "ratio $ratio"}
} -result within

test offset-lowered-noise {-10 mV of offset keeps the noise within 10% of the nominal} -body {
    set ratio [expr {[copy_figure lowered noise_uv] / [copy_figure nominal noise_uv]}]
    expr {abs($ratio - 1) < 0.1 ? "within" : "ratio $ratio"}
} -result within

cleanupTests
