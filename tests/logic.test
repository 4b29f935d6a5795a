package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]
set cases [file join $root tests cases]
set folder [file join $root build tests logic]
file mkdir $folder
set logic::shown 0

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the RTL with each listed text replaced once. A slip whose text is
# no longer in the RTL fails the test that uses it.
proc slipped {name replacements} {
    global root folder
    set text [read_text [file join $root rtl sar_logic.sv]]
    foreach {from to} $replacements {
        set at [string first $from $text]
        if {$at < 0} {
            error "slip $name: '$from' is not in rtl/sar_logic.sv"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    set path [file join $folder $name.sv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc patched {name patch} {
    global root folder
    set copy [file join $folder $name]
    file delete -force $copy
    file mkdir [file join $copy rtl]
    file copy [file join $root rtl sar_logic.sv] [file join $copy rtl]
    exec patch -p1 -s -d $copy -i [file join $root tests faults $patch]
    return [file join $copy rtl sar_logic.sv]
}

# Count and printed failures of one bench on a slipped copy.
proc bench {name rtl {top logic_bench} {figure failures}} {
    global folder
    set work [file join $folder $name]
    set count [logic::run $work $top $rtl $figure]
    set messages {}
    foreach {line message} [regexp -all -inline -line {^FAIL [0-9.]+ ns: (.*)$} \
            [read_text [file join $work $top.log]]] {
        lappend messages $message
    }
    return [list $count $messages]
}

proc caught {result pattern} {
    lassign $result count messages
    list [expr {$count > 0}] [expr {[lsearch -glob $messages $pattern] >= 0}]
}

# LOG FIGURES
test figure-three {a log with three failures reads 3} -body {
    logic::figure [read_text [file join $cases logic_bench_three.log]] failures
} -result 3

test figure-missing {a log without the figure fails} -body {
    logic::figure [read_text [file join $cases logic_bench_missing.log]] failures
} -returnCodes error -match glob -result {*failures is missing*}

test figure-garbled {a garbled figure fails} -body {
    logic::figure [read_text [file join $cases logic_bench_garbled.log]] failures
} -returnCodes error -match glob -result {*not a count*}

test figure-negative {a negative count fails} -body {
    logic::figure [read_text [file join $cases logic_bench_negative.log]] failures
} -returnCodes error -match glob -result {*not a count*}

test figure-twice {a figure printed twice fails} -body {
    logic::figure [read_text [file join $cases logic_bench_twice.log]] failures
} -returnCodes error -match glob -result {*more than once*}

# BENCH ON SLIPPED LOGIC
test slip-sign {swapped plate directions are caught on the plates} -body {
    caught [bench sign [slipped sign {
        {up_p[group]   <= !cmp;} {up_p[group]   <= cmp;}
        {dn_p[group]   <= cmp;} {dn_p[group]   <= !cmp;}
    }]] {cycle 6: P plates up 0* dn 1*}
} -result {1 1}

test slip-lsb {an inverted bit 0 is caught on the code} -body {
    caught [bench lsb [slipped lsb {
        {dout  <= {result, cmp};} {dout  <= {result, !cmp};}
    }]] {code *, due *}
} -result {1 1}

test slip-long-eoc {an eoc two cycles long is caught} -body {
    caught [bench long_eoc [slipped long_eoc {
        {eoc    <= valid && (cycle == 4'd15);}
        {eoc    <= valid && (cycle == 4'd15 || (eoc && cycle == 4'd0));}
    }]] {cycle 1: eoc is 1}
} -result {1 1}

test slip-dout-with-eoc {dout moving on the edge that raises eoc is caught} -body {
    caught [bench dout_with_eoc [slipped dout_with_eoc {
        {dout  <= {result, cmp};} {}
        {eoc    <= valid && (cycle == 4'd15);}
        {eoc    <= valid && (cycle == 4'd15);
            if (valid && cycle == 4'd15) dout <= {result, cmp};}
    }]] {dout moved while eoc was high}
} -result {1 1}

test slip-no-valid {eoc not gated by the valid flag is caught} -body {
    caught [bench no_valid [slipped no_valid {
        {eoc    <= valid && (cycle == 4'd15);} {eoc    <= (cycle == 4'd15);}
    }]] {first eoc*}
} -result {1 1}

test slip-late-sample {sample falling a cycle late is caught} -body {
    caught [bench late_sample [slipped late_sample {
        {LAST_TRACK = 4'd3;} {LAST_TRACK = 4'd4;}
    }]] {cycle 5: sample is 1}
} -result {1 1}

test planted-group2 {the planted fault raises up_p and dn_p of group 2 together} -body {
    caught [bench group2 [patched group2 logic_group2_both.patch]] {up_p and dn_p high together: ??????1?? ??????1??}
} -result {1 1}

# RESET TEST ON SLIPPED LOGIC
# With eoc left out of the reset branch, eoc is x from the first assertion at
# 197.5 ns to the first falling edge after the release, 312.5 ns. That is the
# 1 ns grid from 198 to 312 and the samples after the edges at 197.5, 218.75,
# 250, 270 and 281.25 ns: 120.
test reset-eoc {eoc without reset gives 120 unknown samples} -body {
    lindex [bench reset_eoc [slipped reset_eoc {{eoc    <= 1'b0;} {}}] logic_reset unknown_outputs] 0
} -result 120

test reset-dout {dout without reset is caught} -body {
    expr {[lindex [bench reset_dout [slipped reset_dout {{dout   <= '0;} {}}] logic_reset unknown_outputs] 0] > 0}
} -result 1

# SCRIPT
test no-source {a missing RTL file fails} -body {
    logic::compile $folder logic_bench [file join $folder no_such_logic.sv]
} -returnCodes error -match glob -result {*no source*}

test no-compile {RTL that does not compile fails} -body {
    logic::run [file join $folder broken] logic_bench [slipped broken {endmodule endmodul}] failures
} -returnCodes error -match glob -result {*did not compile*}

test script-exit {the script exits non-zero on RTL that does not compile} -body {
    set status [catch {exec tclsh [file join $root scripts logic.tcl] [file join $folder broken_script] \
        [slipped broken {endmodule endmodul}]} message]
    list $status [string match *compile* $message]
} -result {1 1}

test script-output {the script prints both counts as name = number} -body {
    exec tclsh [file join $root scripts logic.tcl] [file join $folder script_output] \
        [slipped script_output {{eoc    <= 1'b0;} {}}]
} -match regexp -result {failures = [1-9][0-9]*\nunknown_outputs = 120$}

cleanupTests
