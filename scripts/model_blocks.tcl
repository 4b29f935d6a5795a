source [file join [file dirname [file normalize [info script]]] post_input.tcl]
source [file join [file dirname [file normalize [info script]]] array_weights.tcl]

namespace eval model_blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
    variable sweep_start 300e-9     ;# s, ramp of benches/model_charge.sp
    variable sweep_end 1600e-9
    variable grid_low 0.3           ;# V, Q_p(V) table
    variable grid_high 1.5
    variable grid_step 0.05
    variable model_sources {rtl/sar_logic.sv model/sar_model.sv model/sar_converter_tb.sv}
}

# ENVIRONMENT
proc model_blocks::environment {tool} {
    global env
    set settings [dict create]
    foreach {key name} {
        corner SIGNOFF_CORNER dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
        vdd SIGNOFF_VDD temp SIGNOFF_TEMP vref SIGNOFF_VREF vcm SIGNOFF_VCM
    } {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$tool: $name is not set, so the command has no corner to run"
        }
        dict set settings $key $env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $settings $key]]} {
            error "$tool: no [string toupper $key] file at [dict get $settings $key]"
        }
    }
    return $settings
}

# DECKS
# A deck is the block deck's title line, the corner's header and netlist, and
# the rest of the block deck. Includes of project files are copied in, and
# $ROOT becomes a link to the logic in the run folder, as in a signoff run.
proc model_blocks::expand {path} {
    variable root
    set text [post_input::read [file join $root $path] model_blocks {deck}]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included]
                && [file pathtype $included] eq "relative"} {
            lappend lines "* $line" [expand $included]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc model_blocks::deck {settings template folder {header ""}} {
    variable root
    variable spiceinit
    if {$header eq ""} {
        set header [dict get $settings header]
    }
    file mkdir $folder
    set body [split [expand $template] \n]
    set text [join [list [lindex $body 0] ".include $header" ".include [dict get $settings netlist]" \
        {*}[lrange $body 1 end]] \n]
    if {[string first {$ROOT/build/rtl/sar_cosim.vvp} $text] >= 0} {
        set logic [file join $root build rtl sar_cosim.vvp]
        if {![file readable $logic]} {
            error "model_blocks: no logic at $logic (make logic)"
        }
        file delete [file join $folder sar_cosim.vvp]
        file link -symbolic [file join $folder sar_cosim.vvp] $logic
        set text [string map [list {$ROOT/build/rtl/sar_cosim.vvp} ./sar_cosim.vvp] $text]
    }
    if {[string first {$ROOT} $text] >= 0} {
        error "model_blocks: $template names \$ROOT for more than the logic"
    }
    write_file [file join $folder run.sp] $text
    write_file [file join $folder .spiceinit] [string trim [regsub -all -line {^\s+} $spiceinit ""]]
    return $folder
}

# The corner's header with the kit's mismatch switched on and its own seed,
# as the kit's _mm sections set it.
proc model_blocks::mismatch_header {settings seed path} {
    set text [post_input::read [dict get $settings header] model_blocks header]
    set count 0
    incr count [regsub -line {^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$} $text {.param MC_MM_SWITCH=1} text]
    incr count [regsub -line {^\.option\s+seed\s*=\s*\d+\s*$} $text ".option seed=$seed" text]
    if {$count != 2} {
        error "model_blocks: the header has no mismatch switch and seed to set: [dict get $settings header]"
    }
    write_file $path $text
    return $path
}

proc model_blocks::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# SIMULATION
# ngspice's exit code misses some failures, so the log is read as well. A run
# can go on in the background while the command does other work.
proc model_blocks::start {folder} {
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b run.sp >& run.log] w} channel]
    cd $here
    if {$failed} {
        error "model_blocks: ngspice did not start in $folder: $channel"
    }
    return $channel
}

proc model_blocks::finish {folder channel} {
    set status [catch {close $channel} message]
    return [check $folder $status $message]
}

proc model_blocks::check {folder status message} {
    set log [file join $folder run.log]
    set text [post_input::read $log model_blocks {simulation log}]
    if {$status} {
        error "model_blocks: ngspice failed in $folder: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            error "model_blocks: ngspice reported an error in $folder: [string trim $line]"
        }
    }
    return $text
}

proc model_blocks::run {folder} {
    set channel [start $folder]
    return [finish $folder $channel]
}

# TOP-PLATE CHARGE
# model_charge.txt holds "array C_P C_N" and "complete". The sweep has a header
# line and then time, V(TOPP), I(vtop_p), V(TOPN), I(vtop_n) on every line.
# The charge into each plate is the integral of minus its source current, and
# Q_p(V) is that charge less the array's, C_array V, taken to zero at the low
# end of the grid.
proc model_blocks::read_charge {summary sweep} {
    variable sweep_start
    variable sweep_end
    variable grid_low
    variable grid_high
    variable grid_step

    set text [post_input::read $summary model_charge {charge summary}]
    set array {}
    set complete 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            array {
                lassign $fields -> array_p array_n
                if {[llength $fields] != 3 || ![finite $array_p] || ![finite $array_n]
                        || $array_p <= 0 || $array_n <= 0} {
                    error "model_charge: no array capacitance in $summary: '[string trim $line]'"
                }
                set array [list $array_p $array_n]
            }
            complete {
                set complete 1
            }
        }
    }
    if {$array eq "" || !$complete} {
        error "model_charge: $summary is incomplete"
    }

    # CHARGE ALONG THE SWEEP
    set text [post_input::read $sweep model_charge {charge sweep}]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || ($number == 1 && ![finite [lindex $fields 0]])} {
            continue
        }
        if {[llength $fields] != 5} {
            error "model_charge: line $number of $sweep is not a time and two voltages and currents"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "model_charge: line $number of $sweep holds '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 10} {
        error "model_charge: $sweep holds [llength $rows] points, too few for a sweep"
    }

    set charge_p 0.0
    set charge_n 0.0
    set ramp_p {}
    set ramp_n {}
    set previous [lindex $rows 0]
    foreach row $rows {
        lassign $previous time_0 - current_p0 - current_n0
        lassign $row time voltage_p current_p voltage_n current_n
        if {$time < $time_0} {
            error "model_charge: time runs backwards in $sweep at $time s"
        }
        set step [expr {$time - $time_0}]
        set charge_p [expr {$charge_p - 0.5 * $step * ($current_p + $current_p0)}]
        set charge_n [expr {$charge_n - 0.5 * $step * ($current_n + $current_n0)}]
        set previous $row
        if {$time >= $sweep_start - 1e-12 && $time <= $sweep_end + 1e-12} {
            lappend ramp_p $voltage_p [expr {$charge_p - [lindex $array 0] * $voltage_p}]
            lappend ramp_n $voltage_n [expr {$charge_n - [lindex $array 1] * $voltage_n}]
        }
    }

    # TABLE
    set table {}
    set steps [expr {int(round(($grid_high - $grid_low) / $grid_step))}]
    set first_p {}
    set first_n {}
    for {set index 0} {$index <= $steps} {incr index} {
        set voltage [expr {$grid_low + $index * $grid_step}]
        set value_p [interpolate $ramp_p $voltage P]
        set value_n [interpolate $ramp_n $voltage N]
        if {$index == 0} {
            set first_p $value_p
            set first_n $value_n
        }
        lappend table [list $voltage [expr {$value_p - $first_p}] [expr {$value_n - $first_n}]]
    }
    return [dict create array_p [lindex $array 0] array_n [lindex $array 1] table $table]
}

# The pairs run one way in voltage, up or down, and must cover the point to
# within 1 mV.
proc model_blocks::interpolate {pairs voltage side} {
    set count [expr {[llength $pairs] / 2}]
    set first [lindex $pairs 0]
    set last [lindex $pairs end-1]
    set rising [expr {$last > $first}]
    set previous_v {}
    foreach {point value} $pairs {
        if {$previous_v ne "" && ($rising ? $point <= $previous_v : $point >= $previous_v)} {
            error "model_charge: the $side sweep does not run one way at [format %.4f $point] V"
        }
        set previous_v $point
    }
    if {$voltage < min($first, $last) - 1e-3 || $voltage > max($first, $last) + 1e-3} {
        error "model_charge: the $side sweep from $first V to $last V misses [format %.3f $voltage] V"
    }
    set low 0
    for {set index 1} {$index < $count - 1} {incr index} {
        set point [lindex $pairs [expr {2 * $index}]]
        if {$rising ? $point < $voltage : $point > $voltage} {
            set low $index
        }
    }
    lassign [lrange $pairs [expr {2 * $low}] [expr {2 * $low + 3}]] v0 q0 v1 q1
    return [expr {$q0 + ($q1 - $q0) * ($voltage - $v0) / ($v1 - $v0)}]
}

# ngspice can write nan and inf, which Tcl takes as doubles.
proc model_blocks::finite {text} {
    if {![string is double -strict $text] || [catch {expr {abs($text)}} size]} {
        return 0
    }
    return [expr {$size < 1e300}]
}

# Parasitic capacitance of each plate at a voltage, from the table points on
# either side of it.
proc model_blocks::parasitic_at {table voltage} {
    set below {}
    set above {}
    foreach row $table {
        if {[lindex $row 0] < $voltage - 1e-9} {
            set below $row
        } elseif {[lindex $row 0] > $voltage + 1e-9 && $above eq ""} {
            set above $row
        }
    }
    if {$below eq "" || $above eq ""} {
        error "model_blocks: the charge table does not reach both sides of $voltage V"
    }
    set span [expr {[lindex $above 0] - [lindex $below 0]}]
    list [expr {([lindex $above 1] - [lindex $below 1]) / $span}] \
        [expr {([lindex $above 2] - [lindex $below 2]) / $span}]
}

# COMPARATOR OFFSET
# The comp_offset deck prints offset_mv only when the search ends inside its range.
proc model_blocks::read_offset {log} {
    if {![regexp -line {^\s*offset_mv\s*=\s*(\S+)\s*$} $log -> value] || ![finite $value]} {
        error "model_blocks: the offset run gave no offset_mv"
    }
    return [expr {$value * 1e-3}]
}

# PARAMETERS
proc model_blocks::write_parameters {path parameters} {
    set lines [list "# nemra-sar model parameters, written by scripts/model_blocks.tcl"]
    lappend lines [format "reference %.6g %.6g %.6g" {*}[dict get $parameters reference]]
    set record [dict get $parameters groups]
    foreach group {8 7 6 5 4 3 2 1 0} {
        lappend lines [format "group %d %.6e %.6e" $group \
            [dict get $record p $group] [dict get $record n $group]]
    }
    lappend lines [format "dummy %.6e %.6e" [dict get $record p dummy] [dict get $record n dummy]]
    foreach row [dict get $parameters charge] {
        lappend lines [format "charge %.4f %.6e %.6e" {*}$row]
    }
    foreach name {offset noise ktc} {
        lappend lines [format "%s %.6e" $name [dict get $parameters $name]]
    }
    write_file $path [join $lines \n]
}

# MODEL
proc model_blocks::compile_model {folder} {
    variable root
    variable model_sources
    file mkdir $folder
    set sources {}
    foreach source $model_sources {
        lappend sources [file join $root $source]
    }
    set program [file join $folder sar_converter.vvp]
    if {[catch {exec iverilog -g2012 -o $program -s sar_converter_tb {*}$sources 2>@1} message]} {
        error "model_blocks: the model did not compile: $message"
    }
    return $program
}

# Differential inputs in V about 0.9 V, one code each.
proc model_blocks::convert {program folder parameters seed inputs} {
    set input_path [file join $folder inputs.txt]
    set code_path [file join $folder codes.txt]
    set lines {}
    foreach input $inputs {
        lappend lines [format "%.9f %.9f" [expr {0.9 + $input / 2.0}] [expr {0.9 - $input / 2.0}]]
    }
    write_file $input_path [join $lines \n]
    file delete $code_path
    set arguments [list +inputs=$input_path +codes=$code_path +model_seed=$seed]
    if {$parameters ne ""} {
        lappend arguments +model_params=$parameters
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} message]
            || [regexp -nocase {\m(error|fatal)\M} $message]} {
        error "model_blocks: the model run failed: $message"
    }
    set codes {}
    foreach line [split [post_input::read $code_path model_blocks {model codes}] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string is integer -strict [string trim $line]]} {
            error "model_blocks: the model wrote '$line' as a code"
        }
        lappend codes [string trim $line]
    }
    if {[llength $codes] != [llength $inputs]} {
        error "model_blocks: the model gave [llength $codes] codes for [llength $inputs] inputs"
    }
    return $codes
}
