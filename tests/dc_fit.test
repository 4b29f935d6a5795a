package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts dc_fit.tcl]
set cases [file join $root tests cases]
set levels {-1045.1 -746.5 -447.9 -149.3 149.3 447.9 746.5 1045.1}

proc quantize {inputs {gain 1.0}} {
    set codes {}
    foreach input $inputs {
        set code [expr {int(floor(512 + $gain * $input * 1024 / 2400.0))}]
        lappend codes [expr {min(1023, max(0, $code))}]
    }
    return $codes
}

proc moved {codes index step} {
    lset codes $index [expr {[lindex $codes $index] + $step}]
    return $codes
}

proc figure {figures name} {
    format %.2f [dict get $figures $name]
}

# KNOWN ANSWERS
test ideal-quantizer {an ideal quantizer fits within half an LSB with no gain error} -body {
    set figures [dc_fit::fit $levels [quantize $levels]]
    list [expr {[dict get $figures fit_error_lsb] <= 0.5}] [expr {abs([dict get $figures gain_error_pct]) < 0.2}]
} -result {1 1}

test five-percent-gain {a 5% steeper transfer shows as 5.0% gain error} -body {
    figure [dc_fit::fit $levels [quantize $levels 1.05]] gain_error_pct
} -match regexp -result {^(4\.[89]|5\.[0-2])[0-9]$}

test five-percent-loss {a 5% flatter transfer shows as -5.0%, with its sign} -body {
    figure [dc_fit::fit $levels [quantize $levels 0.95]] gain_error_pct
} -match regexp -result {^-(4\.[89]|5\.[0-2])[0-9]$}

test three-lsb-code {a middle code moved by 3 LSB shows as about 3} -body {
    set worst [dict get [dc_fit::fit $levels [moved [quantize $levels] 3 3]] fit_error_lsb]
    expr {$worst > 2.2 && $worst < 3.4}
} -result 1

test half-gain {half the gain is -50%, not a factor of two off} -body {
    figure [dc_fit::fit $levels [quantize $levels 0.5]] gain_error_pct
} -match regexp -result {^-(49\.[5-9]|50\.[0-4])[0-9]$}

# WORST IN BOTH ORDERS
test worst-first {the larger of two moved codes is the figure when it comes first} -body {
    set codes [moved [moved [quantize $levels] 3 3] 5 -2]
    expr {[dict get [dc_fit::fit $levels $codes] fit_error_lsb] > 2.2}
} -result 1

test worst-second {the larger of two moved codes is the figure when it comes second} -body {
    set codes [moved [moved [quantize $levels] 3 -2] 5 3]
    expr {[dict get [dc_fit::fit $levels $codes] fit_error_lsb] > 2.2}
} -result 1

test input-order {reversed input order gives the same figures} -body {
    set forward [dc_fit::fit $levels [moved [quantize $levels] 2 4]]
    set backward [dc_fit::fit [lreverse $levels] [lreverse [moved [quantize $levels] 2 4]]]
    expr {[figure $forward fit_error_lsb] eq [figure $backward fit_error_lsb]
          && [figure $forward gain_error_pct] eq [figure $backward gain_error_pct]}
} -result 1

# BENCH LOGS
test log-ideal {a complete log gives both figures} -body {
    set data [dc_fit::read_log [file join $cases dc_codes_ideal.log]]
    figure [dc_fit::fit [dict get $data inputs] [dict get $data codes]] gain_error_pct
} -result -0.04

test log-missing {a log without one code fails and names it} -body {
    dc_fit::read_log [file join $cases dc_codes_missing.log]
} -returnCodes error -match glob -result {*code5 is missing*}

test log-garbled {a garbled code fails and names it} -body {
    dc_fit::read_log [file join $cases dc_codes_garbled.log]
} -returnCodes error -match glob -result {*code3 is not a number*}

test log-out-of-range {a code outside 0 to 1023 fails} -body {
    dc_fit::read_log [file join $cases dc_codes_out_of_range.log]
} -returnCodes error -match glob -result {*code6 is no code*}

test log-absent {a missing log fails} -body {
    dc_fit::read_log [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {*no bench log*}

test flat-inputs {equal inputs cannot be fitted} -body {
    dc_fit::fit {1 1 1} {5 5 5}
} -returnCodes error -match glob -result {*no slope*}

test script-exit {the script exits non-zero with its message on a bad log} -body {
    set status [catch {exec tclsh [file join $root scripts dc_fit.tcl] [file join $cases dc_codes_missing.log]} message]
    list $status [string match *missing* $message]
} -result {1 1}

test script-output {the script prints figures as name = number} -body {
    exec tclsh [file join $root scripts dc_fit.tcl] [file join $cases dc_codes_ideal.log]
} -match regexp -result {fit_error_lsb = 0\.[0-9]+\ngain_error_pct = -0\.0[0-9]+\noffset_lsb = }

cleanupTests
