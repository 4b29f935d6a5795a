# DEVICE SIZES (cells/comparator.sch)
# Devices without nf are drawn as one finger. The pair needs nf in steps
# of 4 for its ABBA pattern, and MK1/MK2 stay at one finger each.
set pair       {w 24 l 0.5 nf 12}     ;# M1 M2
set tail       {w 1.5 l 0.15}         ;# M5
set precharge  {w 1 l 0.15}           ;# M3 M4
set cap        {w 5.5 l 5.5}           ;# C1 C2
set mk         {w 6 l 0.35 nf 1}      ;# MK1 MK2
set reset      {w 0.42 l 0.15}        ;# M13 M14
set latch_p    {w 1 l 0.35}           ;# M9 M10
set latch_n    {w 2 l 0.3}            ;# M7 M8
set latch_tail {w 1 l 0.5}            ;# M11 M12
set buffer1_p  {w 0.84 l 0.15}        ;# M15 M19
set buffer1_n  {w 0.42 l 0.15}        ;# M16 M20
set buffer2_p  {w 0.84 l 0.15}        ;# M17 M21
set buffer2_n  {w 0.42 l 0.15}        ;# M18 M22

source [file join [file dirname [info script]] common.tcl]

proc size {params key} {
    return [expr {double([dict get $params $key])}]
}

if {[dict get $pair nf] % 4 != 0 || [dict get $mk nf] != 1} {
    error "comparator.tcl: the pair needs nf in steps of 4 and MK nf = 1"
}

# Finger pairs of the input row, A for M1 and B for M2
proc unit_device {unit} {
    return [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "A" : "B"}]
}

# Gate pad of a device turned by 90 degrees, with its via to metal 2
proc side_gate {x y params kind side} {
    set offset [gate_offset $params $kind]
    set x_pad [expr {$side eq "left" ? $x - $offset : $x + $offset}]
    gate_via $x_pad $y $params y
    return $x_pad
}

# DEVICE CELLS
# Single devices are drawn along x with one gate contact and placed turned
# by 90 degrees, so that the contact faces the side named in the cell.
set flat {nf 1 m 1 guard 0}
foreach {name generator marker params} [list \
        tail nfet_01v8 nfet $tail \
        precharge pfet_01v8 pfet $precharge \
        reset pfet_01v8 pfet $reset \
        latch_p pfet_01v8_lvt pfetlvt $latch_p \
        latch_n nfet_01v8 nfet $latch_n \
        latch_tail nfet_01v8 nfet $latch_tail \
        buffer1_p pfet_01v8 pfet $buffer1_p \
        buffer1_n nfet_01v8 nfet $buffer1_n \
        buffer2_p pfet_01v8 pfet $buffer2_p \
        buffer2_n nfet_01v8 nfet $buffer2_n] {
    device comparator_${name}_left sky130_fd_pr__$generator $marker [concat $params $flat {topc 0 botc 1}]
    device comparator_${name}_right sky130_fd_pr__$generator $marker [concat $params $flat {topc 1 botc 0}]
}

# Pair row and its dummies, fingers of equal width
set pair_finger [list w [expr {[size $pair w] / [size $pair nf]}] l [size $pair l]]
set pair_fingers [expr {2 * [dict get $pair nf]}]
device comparator_pair sky130_fd_pr__nfet_01v8_lvt nfetlvt \
    [concat $pair_finger [list nf $pair_fingers] {m 1 guard 0 topc 1 botc 1}]
device comparator_pair_dummy sky130_fd_pr__nfet_01v8_lvt nfetlvt \
    [concat $pair_finger $flat {topc 1 botc 1}]

set mk_finger [list w [expr {[size $mk w] / [size $mk nf]}] l [size $mk l]]
set mk_fingers [expr {2 * [dict get $mk nf]}]
device comparator_mk sky130_fd_pr__pfet_01v8_lvt pfetlvt \
    [concat $mk_finger [list nf $mk_fingers] {m 1 guard 0 topc 0 botc 1}]
device comparator_mk_dummy sky130_fd_pr__pfet_01v8_lvt pfetlvt \
    [concat $mk_finger $flat {topc 0 botc 1}]

device comparator_cap sky130_fd_pr__cap_mim_m3_1 mimcap [concat $cap {nx 1 ny 1}]

cellname create comparator
load comparator

# PAIR ROW GEOMETRY
# Finger pairs share a drain, and the pairs follow ABBA so that both
# devices have their centroid on the axis.
set pitch [finger_pitch $pair_finger]
set row_half [expr {$pair_fingers / 2.0 * $pitch + 0.145}]
set finger_half [diff_half $pair_finger]
set dummy_x [expr {$row_half + 0.4 + $finger_half}]
set ring_x [expr {$dummy_x + $finger_half + 0.65}]
set finger_w [size $pair_finger w]
set pad_reach [expr {$finger_w / 2 + 0.275}]

# ROWS OF THE PRE-AMPLIFIER, BOTTOM UP
set tail_half [diff_half $tail]
set y_tail [expr {0.55 + $tail_half}]
set y_tail_bus [expr {$y_tail + $tail_half + 0.4}]
set y_ring_bottom [expr {$y_tail_bus + 0.5}]
set y_gate_low [expr {$y_ring_bottom + 0.3}]
set y_gate_high [expr {$y_gate_low + 0.7}]
set y_gate_join [expr {$y_gate_high + 0.45}]
set y_pair [expr {$y_gate_join + 0.14 + 0.3 + 0.115 + $pad_reach}]
set y_ring_top [expr {$y_pair + $pad_reach + 1.2}]
set y_f_low [expr {$y_ring_top + 0.205 + 0.5}]
set y_shield [expr {$y_f_low + 0.7}]
set y_f_high [expr {$y_f_low + 1.4}]

# Capacitors side by side, top plates towards the axis
lassign $device_box(comparator_cap) cap_x0 cap_y0 cap_x1 cap_y1
# FP and FN rise over the common source strips next to the axis, where
# no drain stub runs above the pair
set x_f [expr {2 * $pitch}]
# Other metal 3 keeps 1.4 um from the bottom plates (capm.2b)
set y_cap [expr {$y_f_high + 0.2 + 1.4 - $cap_y0}]
set x_cap [expr {$x_f + 0.25 + 1.4 - $cap_x0}]
set y_cap_top [expr {$y_cap + $cap_y1}]

set precharge_half [diff_half $precharge]
set y_precharge [expr {$y_cap_top + 0.6 + $precharge_half}]
set nwell_bottom [expr {$y_precharge - $precharge_half - 0.2}]
set y_vdd [expr {$y_precharge + $precharge_half + 0.3 + 0.205}]

# ROWS OF THE LATCH, BOTTOM UP
# The left half carries FN's intermediate device and the N side of the
# latch, so FP and FN reach the MK gates without crossing.
set mk_w [size $mk_finger w]
set mk_pitch [finger_pitch $mk_finger]
set mk_half [expr {$mk_fingers / 2.0 * $mk_pitch + 0.145}]
set mk_dummy_x [expr {$mk_half + 0.45 + [diff_half $mk_finger]}]
set mk_well [expr {$mk_dummy_x + [diff_half $mk_finger] + 0.2}]
set y_mk_pad [expr {$y_vdd + 0.205 + 0.4}]
set y_mk [expr {$y_mk_pad + $mk_w / 2 + 0.32}]

set y_latch_p [expr {$y_vdd + 0.505 + [diff_half $latch_p]}]
set y_reset [expr {$y_vdd + 0.505 + [diff_half $reset]}]
set y_buffer1_p [expr {$y_vdd + 0.505 + [diff_half $buffer1_p]}]
set y_buffer2_p [expr {$y_vdd + 0.505 + [diff_half $buffer2_p]}]
set pfet_top [expr {$y_vdd + 0.505 + 2 * max([diff_half $latch_p], [diff_half $reset], [diff_half $buffer1_p], [diff_half $buffer2_p])}]
set nwell_top [expr {$pfet_top + 0.2}]
set nfet_bottom [expr {$nwell_top + 0.8}]
set y_latch_n [expr {$nfet_bottom + [diff_half $latch_n]}]
set y_latch_tail [expr {$y_latch_n + [diff_half $latch_n] + 0.3 + [diff_half $latch_tail]}]
set y_buffer1_n [expr {$nfet_bottom + [diff_half $buffer1_n]}]
set y_buffer2_n [expr {$nfet_bottom + [diff_half $buffer2_n]}]
set mk_well_top [expr {$y_mk + $mk_w / 2 + 0.45}]
set y_vss_top [expr {max($y_latch_tail + [diff_half $latch_tail] + 0.3, $mk_well_top + 0.45) + 0.205}]

# Crossing tracks between the latch halves
set bridge_bottom [expr {$y_latch_p + [sd_offset $latch_p]}]
set bridge_top [expr {$y_latch_n - [sd_offset $latch_n]}]
set y_cross_n [expr {$bridge_bottom + 0.3}]
set y_cross_p [expr {$y_cross_n + 0.5}]
set y_ln_bus [expr {$nwell_top + 0.3}]
set y_sn [expr {($y_latch_n + [sd_offset $latch_n] + $y_latch_tail - [sd_offset $latch_tail]) / 2}]

# COLUMNS OF THE LATCH, OUTWARD FROM THE AXIS
set latch_gate_reach [expr {max([gate_offset $latch_p p], [gate_offset $latch_n n])}]
set latch_width [expr {max([size $latch_p w], [size $latch_n w], [size $latch_tail w]) / 2}]
set x_latch [expr {max($mk_well + 0.45 + $latch_width, $mk_dummy_x + [sd_offset $mk_finger] + 0.115 + 0.35 + $latch_gate_reach + 0.115)}]
set x_reset [expr {$x_latch + [size $latch_p w] / 2 + 0.6 + [size $reset w] / 2}]
set reset_reach [expr {$x_reset + [gate_offset $reset p] + 0.18}]
set buffer1_reach [expr {max([gate_offset $buffer1_p p], [gate_offset $buffer1_n n])}]
set x_buffer1 [expr {$reset_reach + 0.3 + $buffer1_reach + 0.115}]
set buffer2_reach [expr {max([gate_offset $buffer2_p p], [gate_offset $buffer2_n n])}]
set x_buffer2 [expr {$x_buffer1 + max([size $buffer1_p w], [size $buffer1_n w]) / 2 + 0.6 + $buffer2_reach + 0.165}]
set latch_edge [expr {$x_buffer2 + max([size $buffer2_p w], [size $buffer2_n w]) / 2}]

# Ground trunks outside everything, clock trunks outside them
set x_ground [expr {max($latch_edge + 0.8, $ring_x + 0.8, $x_cap + $cap_x1 + 0.6)}]
set x_clock [expr {$x_ground + 0.8}]
set edge [expr {$x_clock + 0.45}]
set y_clock -0.8

# WELLS, TAPS AND RAILS
rect nwell -$edge $nwell_bottom $edge $nwell_top
rect nwell -$mk_well $nwell_top $mk_well $mk_well_top
tapstrip p -$edge $edge 0
tapstrip n [expr {0.2 - $edge}] [expr {$edge - 0.2}] $y_vdd
tapstrip p -$edge $edge $y_vss_top
hwire m1 -$edge $edge 0 0.48
hwire m1 -$edge $edge $y_vdd 0.48
hwire m1 -$edge $edge $y_vss_top 0.48

# TAIL
place comparator_tail_left M5 0 $y_tail 90
vwire m1 0 0 [expr {$y_tail - [sd_offset $tail]}] 0.3
vwire m1 0 [expr {$y_tail + [sd_offset $tail]}] $y_tail_bus 0.3
via1 0 $y_tail_bus
set x_pad [side_gate 0 $y_tail $tail n left]
hwire m2 -$x_clock $x_pad $y_tail 0.3

# INPUT PAIR
place comparator_pair XPAIR 0 $y_pair
place comparator_pair_dummy XDUMMY1 -$dummy_x $y_pair
place comparator_pair_dummy XDUMMY2 $dummy_x $y_pair
guardring -$ring_x $y_ring_bottom $ring_x $y_ring_top

set y_pad_top [expr {$y_pair + $pad_reach}]
set y_pad_bottom [expr {$y_pair - $pad_reach}]
set gate_width [gate_pad $pair_finger]
set units [dict get $pair nf]

# Each device takes the high gate line and the low drain bus on one half
# of the row and the low line and high bus on the other, so INP and INN,
# FP and FN see the same neighbours. Gates are all contacted below the
# row, away from the drains.
proc high_side {device x} {
    return [expr {($device eq "A") == ($x < 0)}]
}

for {set unit 0} {$unit < $units} {incr unit} {
    set device [unit_device $unit]
    set x_drain [expr {(2 * $unit + 1 - $units) * $pitch}]
    set high [high_side $device $x_drain]

    # gates of the finger pair, joined and dropped to their line
    foreach finger {-0.5 0.5} {
        vwire m1 [expr {$x_drain + $finger * $pitch}] $y_gate_join $y_pad_bottom $gate_width
    }
    set reach [expr {($pitch + $gate_width) / 2}]
    hwire m1 [expr {$x_drain - $reach}] [expr {$x_drain + $reach}] $y_gate_join 0.28
    via1 $x_drain $y_gate_join
    set y_gate [expr {$high ? $y_gate_high : $y_gate_low}]
    vwire m2 $x_drain $y_gate $y_gate_join 0.38
    via2 $x_drain $y_gate

    # drain to its bus, FP low on the left half and FN low on the right
    set y_fp [expr {$x_drain < 0 ? $y_f_low : $y_f_high}]
    set y_fn [expr {$x_drain < 0 ? $y_f_high : $y_f_low}]
    set y_via [expr {$y_pair + $finger_w / 2 - 0.25}]
    via1 $x_drain $y_via
    set y_bus [expr {$device eq "A" ? $y_fp : $y_fn}]
    vwire m2 $x_drain $y_via $y_bus 0.3
    via2 $x_drain $y_bus

    # A column that stops at the low bus is continued down from the high
    # bus of that half, so above the low bus each half carries one F net
    # only. Next to the axis the stub starts above the crossing under the
    # shield.
    if {$high} {
        set y_stub [expr {abs($x_drain) < 1.5 * $pitch ? $y_shield + 0.43 : $y_f_low + 0.33}]
        vwire m2 $x_drain $y_stub $y_f_high 0.3
        via2 $x_drain $y_f_high
    }
}

# Grounded strips beside the two end drains and on the axis. Device A ends
# the row, so without them only its outer drains faced open field and the
# clock trunks, and FP carried 0.3 fF more to ground than FN.
foreach {x y_top} [list [expr {-$units * $pitch}] [expr {$y_f_high + 0.4}] \
        0 [expr {$y_f_low + 0.4}] [expr {$units * $pitch}] [expr {$y_f_high + 0.4}]] {
    mcon $x $y_ring_top
    via1 $x $y_ring_top
    vwire m2 $x $y_ring_top $y_top 0.3
}

# common source strips to the tail bus
for {set strip 0} {$strip <= $pair_fingers} {incr strip 2} {
    set x_strip [expr {($strip - $units) * $pitch}]
    set y_via [expr {$y_pair - $finger_w / 2 + 0.25}]
    via1 $x_strip $y_via
    vwire m2 $x_strip $y_tail_bus $y_via 0.3
}
hwire m2 [expr {-$units * $pitch - 0.15}] [expr {$units * $pitch + 0.15}] $y_tail_bus 0.3

# GATE LINES AND DRAIN BUSES
# The device of the two middle units joins its halves through their gate
# bars and its drain strips under the shield. The other device steps
# between its lines at the axis and crosses the buses on metal 4.
set centre [unit_device [expr {$units / 2}]]
set line_reach [expr {($units - 1) * $pitch + 0.2}]
set x_via [expr {$ring_x - 0.85}]
hwire m3 -$x_ground $x_ground $y_shield 0.3     ;# ground line between the buses
foreach {device out_side port index} {A -1 INP 5 B 1 INN 6} {
    set left_high [high_side $device -1]
    set y_gate_left [expr {$left_high ? $y_gate_high : $y_gate_low}]
    set y_gate_right [expr {$left_high ? $y_gate_low : $y_gate_high}]
    set y_bus_left [expr {$left_high ? $y_f_low : $y_f_high}]
    set y_bus_right [expr {$left_high ? $y_f_high : $y_f_low}]
    if {$device eq $centre} {
        set x_inner $pitch
        hwire m1 -$pitch $pitch $y_gate_join 0.28
        foreach side {-1 1} {
            vwire m2 [expr {$side * $pitch}] $y_f_low [expr {$y_shield + 0.15}] 0.3
        }
        hwire m2 -$pitch $pitch $y_shield 0.3
    } else {
        set x_inner -0.15
        vwire m3 0 $y_gate_left $y_gate_right 0.3
        via3 -$pitch $y_bus_left
        via3 $pitch $y_bus_right
        vwire m4 -$pitch $y_bus_left $y_shield 0.3
        hwire m4 [expr {-$pitch - 0.15}] [expr {$pitch + 0.15}] $y_shield 0.3
        vwire m4 $pitch $y_shield $y_bus_right 0.3
    }
    set x_left [expr {$out_side < 0 ? $x_via : $line_reach}]
    set x_right [expr {$out_side > 0 ? $x_via : $line_reach}]
    hwire m3 -$x_left [expr {-$x_inner}] $y_gate_left 0.3
    hwire m3 $x_inner $x_right $y_gate_right 0.3
    hwire m3 -$line_reach -$pitch $y_bus_left 0.4
    hwire m3 $pitch $line_reach $y_bus_right 0.4

    # out to the cell edge on metal 1, under the ground and clock trunks
    set x_out [expr {$out_side * ($x_via + 0.5)}]
    via2 [expr {$out_side * $x_via}] $y_gate_high
    hwire m2 [expr {$out_side * $x_via}] $x_out $y_gate_high 0.38
    via1 $x_out $y_gate_high
    pin $port m1 [expr {min($x_out, $out_side * $edge)}] [expr {$y_gate_high - 0.14}] \
        [expr {max($x_out, $out_side * $edge)}] [expr {$y_gate_high + 0.14}] $index
}

# dummies shorted to the ring, ring tied down to the ground rail
foreach side {-1 1} {
    set x [expr {$side * $dummy_x}]
    set reach [expr {[sd_offset $pair_finger] + 0.115}]
    rect m1 [expr {$x - $reach}] [expr {$y_pad_bottom - 0.115}] [expr {$x + $reach}] [expr {$y_pad_top + 0.115}]
    hwire m1 $x [expr {$side * $ring_x}] $y_pair 0.4
    mcon [expr {$side * $ring_x}] $y_pair
    mcon [expr {$side * $ring_x}] $y_ring_bottom
    vwire m1 [expr {$side * $ring_x}] 0 $y_ring_bottom 0.4
}

# F risers leave the low bus on both sides
via2 -$x_f $y_f_low
via2 $x_f $y_f_low

# CAPACITORS
place comparator_cap C1 -$x_cap $y_cap h
place comparator_cap C2 $x_cap $y_cap
foreach side {-1 1} {
    hwire m4 [expr {$side * $x_cap}] [expr {$side * $x_f}] $y_cap 0.5
    via3 [expr {$side * $x_f}] $y_cap
    via2 [expr {$side * $x_f}] $y_cap
    hwire m3 [expr {$side * ($x_cap + $cap_x1)}] [expr {$side * $x_ground}] $y_cap [expr {$cap_y1 - $cap_y0}]
}

# PRECHARGE
set x_precharge [expr {$x_f + 0.15 + 0.4 + [size $precharge w] / 2}]
place comparator_precharge_left M3 -$x_precharge $y_precharge 90
place comparator_precharge_right M4 $x_precharge $y_precharge 90
foreach {side name} {-1 left 1 right} {
    set x [expr {$side * $x_precharge}]
    vwire m1 $x [expr {$y_precharge + [sd_offset $precharge]}] $y_vdd 0.3
    set y_drain [expr {$y_precharge - [sd_offset $precharge]}]
    via1 $x $y_drain
    hwire m2 $x [expr {$side * $x_f}] $y_drain 0.3
    set x_pad [side_gate $x $y_precharge $precharge p $name]
    hwire m2 $x_pad [expr {$side * $x_clock}] $y_precharge 0.3
}

# F LINES UP TO THE INTERMEDIATE PAIR
vwire m2 -$x_f $y_f_low $y_mk_pad 0.3
vwire m2 $x_f $y_f_low $y_mk_pad 0.3

# INTERMEDIATE PAIR
# MK2 (gate FP, source SN) is the left finger, MK1 the right one.
place comparator_mk XMK 0 $y_mk
place comparator_mk_dummy XDUMMY3 -$mk_dummy_x $y_mk
place comparator_mk_dummy XDUMMY4 $mk_dummy_x $y_mk
set mk_gate [expr {$mk_pitch / 2}]
gate_via -$mk_gate $y_mk_pad $mk_finger x
gate_via $mk_gate $y_mk_pad $mk_finger x
hwire m2 -$mk_gate -$x_f $y_mk_pad 0.3
hwire m2 $mk_gate $x_f $y_mk_pad 0.3
vwire m1 0 [expr {$y_mk + $mk_w / 2 - 0.2}] $y_vss_top 0.3
foreach side {-1 1} {
    set x [expr {$side * $mk_dummy_x}]
    set reach [expr {[sd_offset $mk_finger] + 0.115}]
    rect m1 [expr {$x - $reach}] [expr {$y_mk_pad - 0.115}] [expr {$x + $reach}] [expr {$y_mk + $mk_w / 2}]
    vwire m1 $x $y_vdd $y_mk_pad 0.4
}

# LATCH HALVES, BUFFERS AND RESET
foreach {side inner outer names out_name out_index} {
        -1 right left {M10 M8 M12 M14 M19 M20 M21 M22} OUTN 8
        1 left right {M9 M7 M11 M13 M15 M16 M17 M18} OUTP 7} {
    set x [expr {$side * $x_latch}]
    set toward [expr {-$side}]
    lassign $names name_p name_n name_tail name_reset name_b1p name_b1n name_b2p name_b2n

    # latch chain from VDD to the top ground rail
    place comparator_latch_p_$inner $name_p $x $y_latch_p 90
    place comparator_latch_n_$inner $name_n $x $y_latch_n 90
    place comparator_latch_tail_$inner $name_tail $x $y_latch_tail 90
    vwire m1 $x $y_vdd [expr {$y_latch_p - [sd_offset $latch_p]}] 0.3
    vwire m1 $x $bridge_bottom $bridge_top 0.36
    vwire m1 $x [expr {$y_latch_n + [sd_offset $latch_n]}] [expr {$y_latch_tail - [sd_offset $latch_tail]}] 0.36
    vwire m1 $x [expr {$y_latch_tail + [sd_offset $latch_tail]}] $y_vss_top 0.3

    # gates of the cross-coupled pair on the inner side
    set x_gate [expr {$x + $toward * $latch_gate_reach}]
    vwire m1 $x_gate $y_latch_p $y_latch_n 0.23
    hwire m1 $x_gate [expr {$x + $toward * [gate_offset $latch_p p]}] $y_latch_p [gate_pad $latch_p]
    hwire m1 $x_gate [expr {$x + $toward * [gate_offset $latch_n n]}] $y_latch_n [gate_pad $latch_n]

    # CLK2 gates face each other across the axis
    side_gate $x $y_latch_tail $latch_tail n $inner

    # S node from the intermediate pair
    via1 [expr {$side * $mk_pitch}] $y_sn
    via1 $x $y_sn
    hwire m2 [expr {$side * $mk_pitch}] $x $y_sn 0.3

    # reset device beside the latch pfet
    set xr [expr {$side * $x_reset}]
    place comparator_reset_$outer $name_reset $xr $y_reset 90
    vwire m1 $xr $y_vdd [expr {$y_reset - [sd_offset $reset]}] 0.3
    vwire m1 $xr [expr {$y_reset + [sd_offset $reset]}] $y_ln_bus 0.3
    set x_pad [side_gate $xr $y_reset $reset p $outer]
    hwire m2 $x_pad [expr {$side * $x_clock}] $y_reset 0.3

    # latch node out to the first buffer
    set x1 [expr {$side * $x_buffer1}]
    hwire m1 $x [expr {$x1 + $toward * $buffer1_reach}] $y_ln_bus 0.3

    # two inverters
    foreach {stage name_bp name_bn} [list 1 $name_b1p $name_b1n 2 $name_b2p $name_b2n] {
        set xb [expr {$side * [set x_buffer$stage]}]
        set y_p [set y_buffer${stage}_p]
        set y_n [set y_buffer${stage}_n]
        set params_p [set buffer${stage}_p]
        set params_n [set buffer${stage}_n]
        set reach [set buffer${stage}_reach]
        place comparator_buffer${stage}_p_$inner $name_bp $xb $y_p 90
        place comparator_buffer${stage}_n_$inner $name_bn $xb $y_n 90
        vwire m1 $xb $y_vdd [expr {$y_p - [sd_offset $params_p]}] 0.3
        vwire m1 $xb [expr {$y_p + [sd_offset $params_p]}] [expr {$y_n - [sd_offset $params_n]}] 0.3
        vwire m1 $xb [expr {$y_n + [sd_offset $params_n]}] $y_vss_top 0.3
        set x_gate [expr {$xb + $toward * $reach}]
        vwire m1 $x_gate $y_p $y_n 0.23
        hwire m1 $x_gate [expr {$xb + $toward * [gate_offset $params_p p]}] $y_p [gate_pad $params_p]
        hwire m1 $x_gate [expr {$xb + $toward * [gate_offset $params_n n]}] $y_n [gate_pad $params_n]
    }
    set y_b [expr {($nwell_top + $nfet_bottom) / 2}]
    hwire m1 $x1 [expr {$side * $x_buffer2 + $toward * $buffer2_reach}] $y_b 0.3
    set x2 [expr {$side * $x_buffer2}]
    pin $out_name m1 [expr {min($x2, $side * $edge)}] [expr {$y_b - 0.15}] [expr {max($x2, $side * $edge)}] [expr {$y_b + 0.15}] $out_index
}

# CROSS-COUPLING
# Each latch node leaves its drain on the low track and reaches the far
# gate line on the high one, so LP and LN trade tracks at the axis. A
# straight pair of tracks gave the lower one six times the coupling to
# the F lines and an offset near 2 mV at ss_cold.
set x_twist 0.6
foreach side {-1 1} {
    set x [expr {$side * $x_latch}]
    set x_far [expr {-$side * ($x_latch - $latch_gate_reach)}]
    via1 $x $y_cross_n
    via1 $x_far $y_cross_p
    hwire m2 $x [expr {$side * $x_twist}] $y_cross_n 0.3
    hwire m2 [expr {-$side * $x_twist}] $x_far $y_cross_p 0.3
}

# LN crosses over on metal 3, LP steps up on metal 2 at the axis
set y_cross_mid [expr {($y_cross_n + $y_cross_p) / 2}]
via2 -$x_twist $y_cross_n
via2 $x_twist $y_cross_p
vwire m3 -$x_twist $y_cross_n [expr {$y_cross_mid + 0.15}] 0.3
hwire m3 [expr {-$x_twist - 0.15}] [expr {$x_twist + 0.15}] $y_cross_mid 0.3
vwire m3 $x_twist [expr {$y_cross_mid - 0.15}] $y_cross_p 0.3
hwire m2 -0.15 $x_twist $y_cross_n 0.3
vwire m2 0 $y_cross_n $y_cross_p 0.3
hwire m2 -$x_twist 0.15 $y_cross_p 0.3

# CLK2 between the tails
set x_clk2 [expr {$x_latch - [gate_offset $latch_tail n]}]
hwire m2 -$x_clk2 $x_clk2 $y_latch_tail 0.3
pin CLK2 m2 -0.3 [expr {$y_latch_tail - 0.15}] 0.3 [expr {$y_latch_tail + 0.15}] 4

# GROUND AND CLOCK TRUNKS
foreach side {-1 1} {
    set x [expr {$side * $x_ground}]
    vwire m3 $x 0 $y_vss_top 0.6
    foreach y [list 0 $y_vss_top] {
        via1 $x $y
        via2 $x $y
    }
    set x [expr {$side * $x_clock}]
    vwire m2 $x $y_clock $y_reset 0.3
}
hwire m2 -$x_clock $x_clock $y_clock 0.3

# PORTS AND PROBED NETS
pin VDD m1 -$edge [expr {$y_vdd - 0.24}] $edge [expr {$y_vdd + 0.24}] 1
pin VSS m1 -$edge -0.24 $edge 0.24 2
pin CLK1 m2 -0.3 [expr {$y_clock - 0.15}] 0.3 [expr {$y_clock + 0.15}] 3
netlabel FP m2 -$x_f $y_precharge
netlabel FN m2 $x_f $y_precharge
netlabel SN m2 [expr {-$x_latch + 0.5}] $y_sn
netlabel SP m2 [expr {$x_latch - 0.5}] $y_sn
netlabel LN m1 -$x_latch [expr {($bridge_bottom + $bridge_top) / 2}]
netlabel LP m1 $x_latch [expr {($bridge_bottom + $bridge_top) / 2}]
netlabel TAIL m2 0 $y_tail_bus

finish comparator
quit -noprompt
