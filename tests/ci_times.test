package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ci_times.tcl]
set folder [file join $root build tests ci_times]

# One fake tool run: NAME.log.cmd at start and NAME.log at end, in seconds
# from a fixed epoch.
proc fake_run {path start end {name run}} {
    set base 1800000000
    file mkdir $path
    foreach {file time} [list $name.log.cmd $start $name.log $end] {
        set channel [open [file join $path $file] w]
        close $channel
        file mtime [file join $path $file] [expr {$base + $time}]
    }
}

proc fresh {name} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc rows {path} {
    lassign [ci_times::table [ci_times::runs $path]] rows span
    list [lmap row $rows {
        lassign $row group count longest mean total
        format "%s %d %.2f %.2f %.2f" $group $count $longest $mean $total
    }] [format %.2f $span]
}

test known-runs {two runs of one bench and one of another, largest sum first} -body {
    set path [fresh known]
    fake_run [file join $path spec comp_offset tt_sample_1] 0 60
    fake_run [file join $path spec comp_offset tt_sample_2] 30 210
    fake_run [file join $path spec dc_codes tt] 0 300
    rows $path
} -result {{{spec/dc_codes 1 5.00 5.00 5.00} {spec/comp_offset 2 3.00 2.00 4.00}} 5.00}

test other-order {the longest run is found whichever comes first} -body {
    set path [fresh order]
    fake_run [file join $path spec comp_offset tt_sample_1] 0 180
    fake_run [file join $path spec comp_offset tt_sample_2] 0 60
    rows $path
} -result {{{spec/comp_offset 2 3.00 2.00 4.00}} 3.00}

test deck-and-post {a deck and its post script in one folder are one run} -body {
    set path [fresh post]
    fake_run [file join $path spec boot_thd tt] 0 120
    fake_run [file join $path spec boot_thd tt] 120 150 post
    rows $path
} -result {{{spec/boot_thd 1 2.50 2.50 2.50}} 2.50}

test replay-left-out {a run that holds further runs below it is not counted again} -body {
    set path [fresh replay]
    fake_run [file join $path faults array_msb_column] 0 600
    fake_run [file join $path faults array_msb_column run spec model_sndr tt] 0 120
    fake_run [file join $path faults array_msb_column run spec model_sndr ff_hot] 120 300
    rows $path
} -result {{{faults/array_msb_column/run/spec/model_sndr 2 3.00 2.50 5.00}} 5.00}

test missing-log {a command file without its log fails} -body {
    set path [fresh missing]
    fake_run [file join $path spec dc_codes tt] 0 60
    file delete [file join $path spec dc_codes tt run.log]
    ci_times::runs $path
} -returnCodes error -match glob -result {*has no run.log*}

test backwards {a run that ends before it starts fails} -body {
    set path [fresh backwards]
    fake_run [file join $path spec dc_codes tt] 60 0
    rows $path
} -returnCodes error -match glob -result {*ends before it starts*}

test empty-folder {a folder with no tool runs fails} -body {
    ci_times::main [list [fresh empty]]
} -returnCodes error -match glob -result {*no tool runs*}

test no-folder {a folder that does not exist fails} -body {
    ci_times::main [list [file join $folder absent]]
} -returnCodes error -match glob -result {*no run folder*}

cleanupTests
