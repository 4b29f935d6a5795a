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

# Both runs go in parallel and take about two minutes at tt.
test double-cf {doubling C_F lowers the preamp part by about sqrt(2)} -body {
    set netlist [file join $root build spice comparator.spice]
    set copy [file join $root build noise_cases comparator_double_cf.spice]
    set text [post_input::read $netlist comp_noise.test {comparator netlist}]
    set lines {}
    set repeated 0
    foreach line [split $text \n] {
        lappend lines $line
        if {[regexp -nocase {^(XC\d+)( +(FP|FN) +VSS +sky130_fd_pr__cap_mim_m3_1 .*)$} $line -> name rest]} {
            lappend lines "${name}_double$rest"
            incr repeated
        }
    }
    if {$repeated != 2} {
        error "found $repeated MIM capacitors on FP and FN in $netlist"
    }
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    set config [case comp_noise_double_cf.toml]
    set runs {}
    foreach {name netlist} [list single $netlist double $copy] {
        set out [file join $root build noise_cases cf_$name]
        lappend runs $name [open [list | signoff sim -D comparator=$netlist $config comp_noise \
            --corner tt --out $out 2>@1] r]
    }
    # Either run may miss the noise row, so only a missing figure fails here.
    foreach {name channel} $runs {
        set run_output($name) [read $channel]
        catch {close $channel}
        if {![regexp {preamp_uv=([0-9.eE+-]+)} $run_output($name) -> preamp($name)]} {
            error "no preamp_uv in the $name run: $run_output($name)"
        }
    }
    set ratio [expr {$preamp(single) / $preamp(double)}]
    expr {$ratio > 1.2 && $ratio < 1.7 ? "about sqrt(2)" : "ratio $ratio"}
} -result {about sqrt(2)}

cleanupTests
