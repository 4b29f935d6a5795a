namespace eval ci_times {}

# RUNS OF ONE FOLDER
# A tool run of signoff leaves NAME.cmd beside NAME, written as the run
# starts, and NAME is last written as it ends. The tools of one folder (a
# deck and its post script, or an extraction and its match) count as one
# run. A fault's replay is a whole signoff run with tool runs of its own
# below it, so a folder that holds further runs is left out and only those
# are counted. Each run is {group run start end}, with the group its folder
# less the last level.
proc ci_times::runs {top} {
    set found {}
    set pending [list $top]
    while {[llength $pending] > 0} {
        set pending [lassign $pending folder]
        foreach entry [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $entry] && [file type $entry] ne "link"} {
                lappend pending $entry
            }
        }
        set commands [lsort [glob -nocomplain -directory $folder *.log.cmd]]
        if {[llength $commands] == 0} {
            continue
        }
        set start ""
        set end ""
        foreach command $commands {
            set log [file rootname $command]
            if {![file exists $log]} {
                error "ci_times: $command has no [file tail $log] beside it"
            }
            if {$start eq "" || [file mtime $command] < $start} {
                set start [file mtime $command]
            }
            if {$end eq "" || [file mtime $log] > $end} {
                set end [file mtime $log]
            }
        }
        set relative [string trimleft [string range $folder [string length $top] end] /]
        set group [file dirname $relative]
        if {$group eq "."} {
            set group $relative
        }
        lappend found [list $group [file tail $folder] $start $end $folder]
    }

    # OUTER RUNS
    set kept {}
    foreach run $found {
        set folder [lindex $run 4]
        set outer 0
        foreach other $found {
            if {[string match $folder/* [lindex $other 4]]} {
                set outer 1
                break
            }
        }
        if {!$outer} {
            lappend kept [lrange $run 0 3]
        }
    }
    return $kept
}

# TABLE
# One row per group: runs, longest and mean minutes of a run, and the sum of
# run-minutes. Times are wall clock under the run's own load.
proc ci_times::table {runs} {
    set groups [dict create]
    set first ""
    set last ""
    foreach run $runs {
        lassign $run group name start end
        if {$end < $start} {
            error "ci_times: run $group/$name ends before it starts"
        }
        dict lappend groups $group [expr {($end - $start) / 60.0}]
        if {$first eq "" || $start < $first} {
            set first $start
        }
        if {$last eq "" || $end > $last} {
            set last $end
        }
    }
    set rows {}
    dict for {group minutes} $groups {
        set total [tcl::mathop::+ {*}$minutes]
        lappend rows [list $group [llength $minutes] [tcl::mathfunc::max {*}$minutes] \
            [expr {$total / [llength $minutes]}] $total]
    }
    return [list [lsort -real -decreasing -index 4 $rows] [expr {($last - $first) / 60.0}]]
}

proc ci_times::main {argv} {
    if {[llength $argv] == 0} {
        error "ci_times: give one or more signoff run folders"
    }
    set all {}
    foreach top $argv {
        if {![file isdirectory $top]} {
            error "ci_times: no run folder $top"
        }
        set runs [runs [file normalize $top]]
        if {[llength $runs] == 0} {
            error "ci_times: no tool runs under $top"
        }
        lassign [table $runs] rows span
        puts [format "%-44s %5s %9s %9s %9s" [file tail $top] runs "max min" "mean min" "run-min"]
        foreach row $rows {
            lassign $row group count longest mean total
            puts [format "%-44s %5d %9.2f %9.2f %9.1f" $group $count $longest $mean $total]
        }
        set sum [tcl::mathop::+ {*}[lmap row $rows {lindex $row 4}]]
        puts [format "%-44s %5d %9s %9s %9.1f" "all, first start to last end [format %.1f $span] min" \
            [llength $runs] "" "" $sum]
        puts ""
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ci_times::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
