package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases comparator_slip.tcl]
set folder [file join $root build tests power_up]
set netlists [file join $root build spice]
set logs [dict create]

# SLIPS
# A copy of the bench whose input moves by lsb codes at 1500 ns, after the
# first word and before the second tracking phase, so the two words must
# differ by that step times the gain.
proc stepped {name lsb} {
    set benches [file join $::folder benches_$name]
    file mkdir $benches
    file copy [file join $::root benches power_up.sp] $benches
    set half [expr {$lsb * 2.4 / 1024 / 2}]
    foreach side {p n} sign {1 -1} {
        set level [expr {0.9 + $sign * 0.22395}]
        set moved [format %.7f [expr {$level + $sign * $half}]]
        slip::edit [file join $benches power_up.sp] "^(vsource_$side\\s+\\S+\\s+\\S+\\s+)\\{\\S+\\}\$" \
            "\\1pwl(0 $level 1500n $level 1501n $moved)"
    }
    return $benches
}

# RUNS
# Two runs of the converter, then the bench's measure on output words of
# known value (tests/cases/power_up_words.sp).
proc prepare {} {
    global folder netlists logs
    file delete -force $folder
    set jobs [list \
        [list up power_up $netlists [stepped up 12] {}] \
        [list down power_up $netlists [stepped down -5] {}]]
    set words [slip::measure_deck [file join $folder benches_words] power_up power_up_words.sp]
    foreach {name at} {
        equal {}
        rising {code2=713}
        falling {code1=713}
        weights {code1=512 code2=3}
        decoy {code1=600 code2=601 decoy=1023}
        one_eoc {eoc_count=1}
        no_eoc {eoc_count=0}
    } {
        lappend jobs [list $name power_up $netlists $words $at]
    }
    set logs [slip::simulate $folder $jobs]
    llength [dict keys $logs]
}

proc codes {name} {
    set log [dict get $::logs $name]
    set codes {}
    foreach figure {code1 code2 code_step} {
        set value [slip::figure $log $figure]
        if {$value eq ""} {
            error "power_up printed no $figure in run $name"
        }
        lappend codes [expr {round($value)}]
    }
    return $codes
}

test runs {every run finished with a log} -body {
    prepare
} -result 9

# KNOWN WORDS
test equal-words {equal words give a step of 0} -body {
    codes equal
} -result {703 703 0}

test rising-word {a second word 10 codes higher gives 10} -body {
    codes rising
} -result {703 713 10}

test falling-word {a second word 10 codes lower gives 10} -body {
    codes falling
} -result {713 703 10}

test bit-weights {dout9 weighs 512 and dout0 weighs 1} -body {
    codes weights
} -result {512 3 509}

test rising-edge {each word is read at the rising edge of eoc, not later in the pulse} -body {
    codes decoy
} -result {600 601 1}

# MISSING END OF CONVERSION
# A failed measure keeps its last value, so a lost second eoc would repeat
# the first word and read 0. The run must fail instead.
test one-eoc {a missing second eoc fails the run} -body {
    list [slip::failed one_eoc] [regexp {code_step=} [lindex [dict get $slip::outcomes one_eoc] 1]]
} -result {1 0}

test no-eoc {no eoc at all fails the run} -body {
    list [slip::failed no_eoc] [regexp {code_step=} [lindex [dict get $slip::outcomes no_eoc] 1]]
} -result {1 0}

# CONVERTER
# 447.9 mV is 191.1 LSB above mid-scale. With a gain error between 0 and
# +6% the first word is 703 to 715, and 700 to 720 leaves room for offset.
# A step of n LSB reads n to 1.06 n, give or take a code.
test first-word {the converter's first word is near 512 + 191 codes} -body {
    lmap name {up down} {
        lassign [codes $name] first
        expr {$first >= 700 && $first <= 720}
    }
} -result {1 1}

test step-up {12 LSB more input after the first word reads a step of 12 to 13.7 with the second word higher} -body {
    lassign [codes up] first second step
    list [expr {$second > $first}] [expr {$step >= 11 && $step <= 13.72}]
} -result {1 1}

test step-down {5 LSB less input reads a step of 4 to 6.3 with the second word lower} -body {
    lassign [codes down] first second step
    list [expr {$second < $first}] [expr {$step >= 4 && $step <= 6.3}]
} -result {1 1}

cleanupTests
