package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
set cases [file join $root tests cases]

# A unit sine in the given bin plus tones of {bin dBc phase}.
proc tone_record {count bin tones {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {$offset + sin(2.0 * $pi * $bin * $index / $count)}]
        foreach tone $tones {
            lassign $tone frequency level phase
            set value [expr {$value + 10 ** ($level / 20.0) * sin(2.0 * $pi * $frequency * $index / $count + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# Codes of an ideal 10-bit converter for a sine at the given level in dBFS.
proc quantized_sine {count bin level} {
    set pi [expr {acos(-1.0)}]
    set amplitude [expr {512.0 * 10 ** ($level / 20.0)}]
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set code [expr {int(floor(512 + $amplitude * sin(2.0 * $pi * $bin * $index / $count + 0.3)))}]
        lappend codes [expr {min(1023, max(0, $code))}]
    }
    return $codes
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

proc figure {figures name} {
    format %.2f [dict get $figures $name]
}

# KNOWN ANSWERS
test ideal-quantizer {an ideal 10-bit sine at -1 dBFS gives 6.02*10 + 1.76 - 1 = 60.96 dB} -body {
    set figures [spectrum::analyze [quantized_sine 4096 2039 -1.0]]
    list [near [dict get $figures sndr_db] 60.96 0.1] [dict get $figures fundamental_bin]
} -result {1 2039}

test harmonic-sixty {a third harmonic at -60 dBc gives 60 dB of SNDR and SFDR} -body {
    set figures [spectrum::analyze [tone_record 1024 101 {{303 -60 1.0}}]]
    list [figure $figures sndr_db] [figure $figures sfdr_db] [dict get $figures spur_bin]
} -result {60.00 60.00 303}

test harmonic-folds {a harmonic above N/2 is found in its alias bin} -body {
    set figures [spectrum::analyze [tone_record 1024 401 {{1203 -66 0.2}}]]
    list [figure $figures sfdr_db] [dict get $figures spur_bin]
} -result {66.00 179}

test double-spur {a spur of twice the amplitude reads 6 dB worse, not the same} -body {
    figure [spectrum::analyze [tone_record 1024 101 {{303 -53.9794 1.0}}]] sndr_db
} -result 53.98

test amplitude {the tone reads its peak, not twice or half of it} -body {
    format %.4f [dict get [spectrum::analyze [tone_record 256 31 {}]] amplitude]
} -result 1.0000

test offset-ignored {a DC offset changes no figure} -body {
    figure [spectrum::analyze [tone_record 1024 101 {{303 -60 1.0}} 0.3]] sndr_db
} -result 60.00

test noise-sums {SNDR counts every other bin, -60 and -70 dBc give 59.59} -body {
    figure [spectrum::analyze [tone_record 1024 101 {{200 -60 0.0} {300 -70 0.5}}]] sndr_db
} -result 59.59

# WORST IN BOTH ORDERS
test spur-lower-bin {the larger spur sets SFDR when it is in the lower bin} -body {
    set figures [spectrum::analyze [tone_record 1024 101 {{200 -60 0.0} {300 -70 0.5}}]]
    list [figure $figures sfdr_db] [dict get $figures spur_bin]
} -result {60.00 200}

test spur-higher-bin {the larger spur sets SFDR when it is in the higher bin} -body {
    set figures [spectrum::analyze [tone_record 1024 101 {{200 -70 0.0} {300 -60 0.5}}]]
    list [figure $figures sfdr_db] [dict get $figures spur_bin]
} -result {60.00 300}

test tone-above-spur {the tone is found above a large spur in a lower bin} -body {
    dict get [spectrum::analyze [tone_record 1024 301 {{40 -20 0.0}}]] fundamental_bin
} -result 301

# RECORDS
test no-tone {a flat record has no tone and fails} -body {
    spectrum::analyze [lrepeat 64 512]
} -returnCodes error -match glob -result {*no tone*}

test record-missing {a missing record fails} -body {
    spectrum::read_codes [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no code record*}

test record-short {eight codes are too few} -body {
    spectrum::read_codes [file join $cases spectrum_short.txt]
} -returnCodes error -match glob -result {*holds 8 codes, fewer than 64*}

test record-garbled {a garbled code fails and names its line} -body {
    spectrum::read_codes [file join $cases spectrum_garbled.txt]
} -returnCodes error -match glob -result {*line 42 * '55O'*}

test record-uneven {96 codes are no power of two} -body {
    spectrum::read_codes [file join $cases spectrum_uneven.txt]
} -returnCodes error -match glob -result {*96 codes, not a power of two*}

test record-out-of-range {code 1024 is no code of the converter} -body {
    spectrum::read_codes [file join $cases spectrum_out_of_range.txt]
} -returnCodes error -match glob -result {*no code of the converter: '1024'*}

test script-exit {the script exits non-zero with its message on a bad record} -body {
    set status [catch {exec tclsh [file join $root scripts spectrum.tcl] [file join $cases spectrum_garbled.txt]} message]
    list $status [string match *55O* $message]
} -result {1 1}

test script-output {the script prints figures as name = number} -body {
    set path [makeFile [join [quantized_sine 1024 101 -1.0] \n] spectrum_good.txt]
    exec tclsh [file join $root scripts spectrum.tcl] $path
} -match regexp -result {^sndr_db = 6[01]\.[0-9]+\nsfdr_db = [0-9.]+\nenob_bits = 9\.[0-9]+\nfundamental_bin = 101\n}

cleanupTests
