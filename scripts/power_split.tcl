# Writes a copy of dc_codes in which each block of sar_core draws VDD through
# its own ammeter, for the power split of the datasheet. The copies are
# generated into the run folder and never committed.

namespace eval power_split {
    variable blocks {
        xsample_p switches xsample_n switches
        xcdac_p drivers xcdac_n drivers
        xcomparator comparator
        xskew skew_cell
        xlatch_set latch xlatch_reset latch
        xsample_buffer buffers xenable_buffer buffers xclock_gate buffers xclock_buffer buffers
    }
}

proc power_split::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc power_split::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Statements of a netlist with their continuation lines joined.
proc power_split::statements {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc power_split::groups {} {
    variable blocks
    lsort -unique [dict values $blocks]
}

# SAR_CORE WITH SPLIT SUPPLIES
proc power_split::core {text} {
    variable blocks
    set ports [lmap group [groups] {string cat VDD_ [string toupper $group]}]
    set found {}
    set lines {}
    foreach statement [statements $text] {
        set words [regexp -all -inline {\S+} $statement]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "sar_core"} {
            lset words 1 sar_core_split
            lappend words {*}$ports
            set statement [join $words]
        } elseif {[string match .ends* $first]} {
            set statement ".ends sar_core_split"
        } elseif {[dict exists $blocks $first]} {
            set node VDD_[string toupper [dict get $blocks $first]]
            set count 0
            set words [lmap word $words {
                if {$word eq "VDD"} {incr count; set node} else {set word}
            }]
            if {$count == 0} {
                error "power_split: $first has no VDD node"
            }
            lappend found $first
            set statement [join $words]
        }
        lappend lines $statement
    }
    foreach instance [dict keys $blocks] {
        if {$instance ni $found} {
            error "power_split: sar_core has no instance $instance"
        }
    }
    return [join $lines \n]
}

# DC_CODES ON THE SPLIT CORE
proc power_split::deck {text core} {
    set ports [lmap group [groups] {string cat vdd_ $group}]
    set meters {}
    foreach group [groups] {
        append meters "vmeter_$group vdd vdd_$group 0\n"
    }

    foreach {pattern replacement} [list \
        {\.include spice/sar_core\.spice} ".include $core" \
        {\+ cmp sar_core\n} "+ cmp [join $ports] sar_core_split\n$meters" \
        {\nsave v\(vdd\)} "\nsave [join [lmap group [groups] {string cat vmeter_ $group #branch}]]\nsave v(vdd)"] {
        if {[regsub -- $pattern $text $replacement text] != 1} {
            error "power_split: dc_codes has no single '$pattern'"
        }
    }

    set report "\n* POWER BY BLOCK\n"
    foreach group [groups] {
        append report "let ${group}_drawn = v(vdd) * vmeter_$group#branch\n"
        append report "meas tran ${group}_w avg ${group}_drawn from=406.75n to=8406.75n\n"
        append report "let ${group}_uw = ${group}_w * 1e6\nprint ${group}_uw\n"
    }
    append report "let reference = -(v(vrefp) * vrefp#branch + v(vcm) * vcm#branch)\n"
    append report "meas tran reference_w avg reference from=406.75n to=8406.75n\n"
    append report "let reference_uw = reference_w * 1e6\nprint reference_uw\n.endc"
    if {[regsub -- {\n\.endc} $text $report text] != 1} {
        error "power_split: dc_codes has no single .endc"
    }
    return $text
}

proc power_split::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/power_split.tcl ROOT FOLDER"
    }
    lassign $argv root folder
    file mkdir $folder
    set core [file normalize [file join $folder sar_core_split.spice]]
    spill $core [core [slurp [file join $root spice sar_core.spice]]]
    spill [file join $folder power_split.sp] \
        [deck [slurp [file join $root benches dc_codes.sp]] $core]
}

if {[info exists argv0] && [file tail $argv0] eq "power_split.tcl"} {
    if {[catch {power_split::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
