# DEVICE SIZES (cells/skew_cell.sch), one entry per stage, nf must stay 1
set starve_p   {{w 0.42 l 0.8} {w 0.42 l 0.8} {w 0.42 l 0.8} {w 1 l 0.5}}       ;# M1 M5 M9 M13
set inverter_p {{w 1 l 0.15} {w 1 l 0.15} {w 1 l 0.15} {w 1 l 0.15}}           ;# M2 M6 M10 M14
set inverter_n {{w 0.5 l 0.15} {w 0.5 l 0.15} {w 0.5 l 0.15} {w 0.5 l 0.15}}   ;# M3 M7 M11 M15
set starve_n   {{w 0.42 l 0.8} {w 0.42 l 0.8} {w 0.42 l 0.8} {w 1 l 0.5}}       ;# M4 M8 M12 M16

source [file join [file dirname [info script]] common.tcl]

proc largest {what sizes args} {
    set result 0
    foreach size $sizes {
        set result [expr {max($result, [$what $size {*}$args])}]
    }
    return $result
}

# DEVICE CELLS
# Drawn along x and placed turned by 90 degrees, so each stage is one
# vertical series chain from VDD to VSS. Only one gate contact is kept.
set flags {nf 1 m 1 guard 0}
for {set stage 0} {$stage < 4} {incr stage} {
    device skew_cell_pstarve$stage sky130_fd_pr__pfet_01v8 pfet [concat [lindex $starve_p $stage] $flags {topc 1 botc 0}]
    device skew_cell_pinv$stage sky130_fd_pr__pfet_01v8 pfet [concat [lindex $inverter_p $stage] $flags {topc 0 botc 1}]
    device skew_cell_ninv$stage sky130_fd_pr__nfet_01v8 nfet [concat [lindex $inverter_n $stage] $flags {topc 0 botc 1}]
    device skew_cell_nstarve$stage sky130_fd_pr__nfet_01v8 nfet [concat [lindex $starve_n $stage] $flags {topc 1 botc 0}]
}

cellname create skew_cell
load skew_cell

# ROWS, BOTTOM UP
set space 0.3
set half_pstarve [largest diff_half $starve_p]
set half_pinv [largest diff_half $inverter_p]
set half_ninv [largest diff_half $inverter_n]
set half_nstarve [largest diff_half $starve_n]

set y_vss 0.3
set y_nstarve [expr {$y_vss + 0.205 + $space + $half_nstarve}]
set y_ninv [expr {$y_nstarve + $half_nstarve + $space + $half_ninv}]
set nwell_bottom [expr {$y_ninv + $half_ninv + 0.4}]
set y_pinv [expr {$nwell_bottom + 0.2 + $half_pinv}]
set y_pstarve [expr {$y_pinv + $half_pinv + $space + $half_pstarve}]
set y_vdd [expr {$y_pstarve + $half_pstarve + $space + 0.205}]
set top [expr {$y_vdd + 0.41}]
set y_out [expr {($y_pinv - $half_pinv + $y_ninv + $half_ninv) / 2.0}]

# COLUMNS
set gate_reach [expr {max([largest gate_offset $inverter_p p], [largest gate_offset $inverter_n n])}]
set tie_reach [expr {max([largest gate_offset $starve_p p], [largest gate_offset $starve_n n]) + 0.18}]
set pitch [expr {$tie_reach + $space + $gate_reach + 0.115}]
set x_vss_tie 0.35
set x_first [expr {0.75 + $gate_reach}]
set x_last [expr {$x_first + 3 * $pitch}]
set x_vdd_tie [expr {$x_last + $tie_reach + 0.35}]
set right [expr {$x_vdd_tie + 0.35}]

# WELL, TAPS AND RAILS
rect nwell 0 $nwell_bottom $right $top
tapstrip n 0.2 [expr {$right - 0.2}] $y_vdd
tapstrip p 0 $right $y_vss
hwire m1 0 $right $y_vdd 0.48
hwire m1 0 $right $y_vss 0.48

# STAGES
for {set stage 0} {$stage < 4} {incr stage} {
    set x [expr {$x_first + $stage * $pitch}]
    set n [expr {4 * $stage}]
    set pstarve [lindex $starve_p $stage]
    set pinv [lindex $inverter_p $stage]
    set ninv [lindex $inverter_n $stage]
    set nstarve [lindex $starve_n $stage]
    place skew_cell_pstarve$stage M[expr {$n + 1}] $x $y_pstarve 90
    place skew_cell_pinv$stage M[expr {$n + 2}] $x $y_pinv 90
    place skew_cell_ninv$stage M[expr {$n + 3}] $x $y_ninv 90
    place skew_cell_nstarve$stage M[expr {$n + 4}] $x $y_nstarve 90

    # series chain
    vwire m1 $x $y_vdd [expr {$y_pstarve + [sd_offset $pstarve]}] 0.3
    vwire m1 $x [expr {$y_pstarve - [sd_offset $pstarve]}] [expr {$y_pinv + [sd_offset $pinv]}] 0.3
    vwire m1 $x [expr {$y_pinv - [sd_offset $pinv]}] [expr {$y_ninv + [sd_offset $ninv]}] 0.3
    vwire m1 $x [expr {$y_ninv - [sd_offset $ninv]}] [expr {$y_nstarve + [sd_offset $nstarve]}] 0.3
    vwire m1 $x [expr {$y_nstarve - [sd_offset $nstarve]}] $y_vss 0.3

    # inverter gates
    set x_gate [expr {$x - $gate_reach}]
    vwire m1 $x_gate $y_ninv $y_pinv 0.23
    hwire m1 $x_gate [expr {$x - [gate_offset $pinv p]}] $y_pinv [gate_pad $pinv]
    hwire m1 $x_gate [expr {$x - [gate_offset $ninv n]}] $y_ninv [gate_pad $ninv]
    if {$stage == 0} {
        pin CLK1 m1 0 [expr {$y_out - 0.115}] $x_gate [expr {$y_out + 0.115}] 3
    } else {
        hwire m1 [expr {$x - $pitch}] $x_gate $y_out 0.23
    }

    # starving gates to the opposite rail
    gate_via [expr {$x + [gate_offset $pstarve p]}] $y_pstarve $pstarve
    gate_via [expr {$x + [gate_offset $nstarve n]}] $y_nstarve $nstarve
}

pin CLK2 m1 $x_last [expr {$y_out - 0.115}] $right [expr {$y_out + 0.115}] 4

# RAIL TIES ON METAL 2
hwire m2 $x_vss_tie [expr {$x_last + [gate_offset $pstarve p]}] $y_pstarve 0.3
vwire m2 $x_vss_tie $y_vss $y_pstarve 0.3
via1 $x_vss_tie $y_vss
hwire m2 [expr {$x_first + [gate_offset [lindex $starve_n 0] n]}] $x_vdd_tie $y_nstarve 0.3
vwire m2 $x_vdd_tie $y_nstarve $y_vdd 0.3
via1 $x_vdd_tie $y_vdd

# PORTS
pin VDD m1 0 [expr {$y_vdd - 0.24}] $right [expr {$y_vdd + 0.24}] 1
pin VSS m1 0 [expr {$y_vss - 0.24}] $right [expr {$y_vss + 0.24}] 2

finish skew_cell
quit -noprompt
