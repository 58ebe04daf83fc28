# Charge pump bench
source benches/lib/spice.tcl

set vdd [spice::env SIGNOFF_VDD]
set folder [spice::env SIGNOFF_DIR]
set trim_codes {0 7}

# Sweep the window, 0.20 V to vdd - 0.20 V, in 30 steps and take five lock points across it
set window_low 0.2
set window_high [expr {$vdd - 0.2}]
set step [expr {($window_high - $window_low) / 30.0}]
set sweep [format "%.4f %.9f %.9f" $window_low [expr {$window_high + $step / 2.0}] $step]
set lock_points {}
for {set index 0} {$index < 5} {incr index} {
    lappend lock_points [expr {$window_low + $index * ($window_high - $window_low) / 4.0}]
}

# Read a two-column wrdata file into a list of pairs
proc read_table {path} {
    set rows {}
    foreach line [split [spice::slurp $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            error "pump: garbled row '$line' in $path"
        }
        lappend rows $line
    }
    if {[llength $rows] != 31} {
        error "pump: $path holds [llength $rows] points, not 31"
    }
    return $rows
}

# Value of a table at one vctrl, interpolated between points
proc table_at {rows vctrl} {
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$vctrl >= $x0 - 1e-6 && $vctrl <= $x1 + 1e-6} {
            return [expr {$y0 + ($y1 - $y0) * ($vctrl - $x0) / ($x1 - $x0)}]
        }
    }
    error "pump: vctrl = $vctrl lies outside the sweep"
}

# Trim pins at code k as alter commands
proc trim_alters {code vdd} {
    set text ""
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "alter Vt$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    return $text
}

# Sweep vctrl with the switches held in each state, then both currents at the other trim codes
proc sweep_control {vdd folder codes sweep} {
    set body {.control
dc Vhold SWEEP
let dummy_error = v(xpump.dummy) - v(vctrl)
wrdata FOLDER/pump_dummy.txt dummy_error
alter Vup dc=VDD
alter Vupb dc=0
dc Vhold SWEEP
let source = i(Vhold)
wrdata FOLDER/pump_up.txt source
alter Vup dc=0
alter Vupb dc=VDD
alter Vdn dc=VDD
alter Vdnb dc=0
dc Vhold SWEEP
let sink = -i(Vhold)
wrdata FOLDER/pump_down.txt sink
}
    foreach code $codes {
        append body [trim_alters $code $vdd]
        append body "alter Vup dc=VDD\nalter Vupb dc=0\nalter Vdn dc=0\nalter Vdnb dc=VDD\n"
        append body "dc Vhold SWEEP\nlet source = i(Vhold)\nwrdata FOLDER/pump_up_k$code.txt source\n"
        append body "alter Vup dc=0\nalter Vupb dc=VDD\nalter Vdn dc=VDD\nalter Vdnb dc=0\n"
        append body "dc Vhold SWEEP\nlet sink = -i(Vhold)\nwrdata FOLDER/pump_down_k$code.txt sink\n"
    }
    append body [trim_alters 3 $vdd]
    append body {alter Ven dc=0
dc Vhold SWEEP
let leak = i(Vhold)
wrdata FOLDER/pump_hold.txt leak
option temp=125
dc Vhold SWEEP
let leak = i(Vhold)
wrdata FOLDER/pump_hold_125c.txt leak
.endc
}
    return [string map [list VDD $vdd FOLDER $folder SWEEP $sweep] $body]
}

# Largest error of the trimmed pump current against (5 + k)/8 of the current at k = 3
# over the window, and the largest change of its shape, taken against vref
proc trim_errors {up down trimmed code low high vref} {
    set points {}
    foreach row $up {
        set vctrl [lindex $row 0]
        if {$vctrl > $low - 1e-6 && $vctrl < $high - 1e-6} {
            lappend points $vctrl
        }
    }
    lappend points $high
    set scale [expr {(5.0 + $code) / 8.0}]
    lassign $trimmed trimmed_up trimmed_down
    set nominal_ref [expr {[table_at $up $vref] + [table_at $down $vref]}]
    set moved_ref [expr {[table_at $trimmed_up $vref] + [table_at $trimmed_down $vref]}]
    set worst 0.0
    set shape 0.0
    foreach vctrl $points {
        set nominal [expr {([table_at $up $vctrl] + [table_at $down $vctrl]) / 2.0}]
        set moved [expr {([table_at $trimmed_up $vctrl] + [table_at $trimmed_down $vctrl]) / 2.0}]
        if {$nominal <= 0 || $moved <= 0} {
            error "pump: no current at vctrl = $vctrl with trim $code"
        }
        set worst [expr {max($worst, abs(100.0 * ($moved / ($scale * $nominal) - 1.0)))}]
        set shape [expr {max($shape, abs(100.0 * (($moved / $moved_ref) / ($nominal / $nominal_ref) - 1.0)))}]
    }
    return [list $worst $shape]
}

# Zero-error cycles at each lock point, as the deck's control block
# Levels of the lock deck solved at 25 C with vctrl held at a point, as nodesets
proc lock_levels {point} {
    set log [spice::run_deck pump_lock.sp ".temp 25\n.control\nalter Vhold dc=$point\nop\nprint all\nquit\n.endc\n" \
        pump_lock_levels]
    set nodeset [spice::nodesets $log]
    if {![string match "*v(icp_ctl)=*" $nodeset]} {
        error "pump: no levels in the log of pump_lock_levels"
    }
    return $nodeset
}

# Run the zero-error cycles at every lock point in one deck. Where an initial point fails from an
# all-zero guess (ff_0p735v_m40c with the 116-fin sink, at one point of five), every point runs in
# its own deck from the levels solved at 25 C at that point, as nodesets, and where that fails
# too (ff with high passives), from the levels themselves (uic).
proc lock_runs {vdd points} {
    if {![catch {spice::run_deck pump_lock.sp [lock_control $vdd $points]} log]} {
        return $log
    }
    if {![string match "*Transient op failed*" $log]} {
        error $log
    }
    puts "pump: pump_lock found no initial point at every lock point, so each starts from the levels solved at 25 C"
    set log ""
    set index 0
    foreach point $points {
        set levels [lock_levels $point]
        if {[catch {spice::run_deck pump_lock.sp "$levels[lock_control $vdd [list $point] $index]" pump_lock_$index} run]} {
            if {![string match "*Transient op failed*" $run]} {
                error $run
            }
            puts "pump: pump_lock_$index found no initial point from those nodesets either, so it starts from the levels themselves (uic)"
            set start [regsub -all -line {^\.nodeset } $levels ".ic "]
            set run [spice::run_deck pump_lock.sp "$start[lock_control $vdd [list $point] $index uic]" pump_lock_$index]
        }
        append log $run
        incr index
    }
    return $log
}

proc lock_control {vdd points {index 0} {start ""}} {
    set half [expr {$vdd / 2.0}]
    set body ".control\n"
    foreach point $points {
        append body "alter Vhold dc=$point\n"
        append body [string trimright "tran 1p 9.5n 0 1p $start"]\n
        append body "meas tran charge_$index integ i(Vhold) from=4.5n to=8.5n\n"
        append body "meas tran up_rise_$index when v(up)=$half rise=1 td=4.5n\n"
        append body "meas tran dn_rise_$index when v(dn)=$half rise=1 td=4.5n\n"
        append body "meas tran up_fall_$index when v(up)=$half fall=1 td=4.5n\n"
        append body "meas tran dn_fall_$index when v(dn)=$half fall=1 td=4.5n\n"
        incr index
    }
    append body ".endc\n"
    return $body
}

# Sweep the window
puts [format "pump: vctrl %.2f to %.3f V in 30 steps at %s" $window_low $window_high $::env(SIGNOFF_CORNER)]
spice::run_deck pump_sweep.sp [sweep_control $vdd $folder $trim_codes $sweep]
set dummy [read_table [file join $folder pump_dummy.txt]]
set up [read_table [file join $folder pump_up.txt]]
set down [read_table [file join $folder pump_down.txt]]
set hold [read_table [file join $folder pump_hold.txt]]
foreach code $trim_codes {
    set trimmed($code) [list [read_table [file join $folder pump_up_k$code.txt]] \
        [read_table [file join $folder pump_down_k$code.txt]]]
}

# Report currents, mismatch, dummy error and hold leakage
set hold_hot [read_table [file join $folder pump_hold_125c.txt]]
set mismatch 0
set dummy_error 0
set leak 0
set leak_hot 0
foreach up_row $up down_row $down dummy_row $dummy hold_row $hold hot_row $hold_hot {
    set source [lindex $up_row 1]
    set sink [lindex $down_row 1]
    if {$source <= 0 || $sink <= 0} {
        error "pump: no current at vctrl = [lindex $up_row 0] (up $source, down $sink)"
    }
    set mismatch [expr {max($mismatch, 200.0 * abs($source - $sink) / ($source + $sink))}]
    set dummy_error [expr {max($dummy_error, abs([lindex $dummy_row 1]))}]
    set leak [expr {max($leak, abs([lindex $hold_row 1]))}]
    set leak_hot [expr {max($leak_hot, abs([lindex $hot_row 1]))}]
}
set line "pump: Icp"
foreach point $lock_points name {low - mid - high} {
    set icp [expr {([table_at $up $point] + [table_at $down $point]) / 2.0 * 1e6}]
    append line [format " %.3f V:%.2f" $point $icp]
    if {$name ne "-"} {
        spice::figure icp_${name}_ua $icp
    }
}
puts "$line uA"
spice::figure icp_mismatch_max_pct $mismatch
spice::figure dummy_error_max_mv [expr {$dummy_error * 1e3}]
spice::figure hold_leak_na [expr {$leak * 1e9}]
spice::figure hold_leak_125c_na [expr {$leak_hot * 1e9}]

# Report the trim against (5 + k)/8 over the window
set trim_worst 0.0
set shape_worst 0.0
set vref [expr {$vdd / 2.0}]
foreach code $trim_codes {
    lassign [trim_errors $up $down $trimmed($code) $code $window_low $window_high $vref] error shape
    puts [format "pump: trim k = %d, current within %.2f %% of (5 + k)/8 over the window, shape within %.2f %% of k = 3" \
        $code $error $shape]
    set trim_worst [expr {max($trim_worst, $error)}]
    set shape_worst [expr {max($shape_worst, $shape)}]
}
spice::figure trim_err_max_pct $trim_worst
spice::figure trim_shape_change_pct $shape_worst

# Net charge at zero phase error against Icp times the reset time
puts "pump: zero-error cycles at [llength $lock_points] lock points"
set log [lock_runs $vdd $lock_points]
set worst 0
set index 0
foreach point $lock_points {
    set start [expr {max([spice::value $log up_rise_$index], [spice::value $log dn_rise_$index])}]
    set end [expr {min([spice::value $log up_fall_$index], [spice::value $log dn_fall_$index])}]
    set reset [expr {$end - $start}]
    if {$reset <= 0} {
        error "pump: no reset pulse at vctrl = $point"
    }
    set icp [expr {([table_at $up $point] + [table_at $down $point]) / 2.0}]
    set charge [spice::value $log charge_$index]
    set share [expr {100.0 * abs($charge) / ($icp * $reset)}]
    puts [format "pump: vctrl %.3f V, net %.3f fC, reset %.1f ps, %.1f %% of Icp x reset" \
        $point [expr {$charge * 1e15}] [expr {$reset * 1e12}] $share]
    set worst [expr {max($worst, $share)}]
    incr index
}
spice::figure net_charge_max_pct $worst

# Step of vctrl from a 1 ns phase error into the loop filter
puts "pump: 1 ns phase error into the loop filter"
# Start the step from the lock deck's levels at its preset (0.35 V), solved at 25 C, where its own initial
# point fails from an all-zero guess (ff_0p735v_m40c with the 116-fin sink)
if {[catch {spice::run_deck pump_step.sp ""} log]} {
    if {![string match "*Transient op failed*" $log]} {
        error $log
    }
    puts "pump: pump_step found no initial point, so it starts again from the lock deck's levels at 0.35 V and 25 C"
    set log [spice::run_deck pump_step.sp [lock_levels 0.35]]
}
set step [expr {[spice::value $log vctrl_after] - [spice::value $log vctrl_before]}]
set capacitance [expr {10.5e-12 * [spice::env SIGNOFF_CSPREAD]}]
set expected [expr {[table_at $up 0.35] * 1e-9 / $capacitance}]
spice::figure step_mv [expr {$step * 1e3}]
spice::figure step_expected_mv [expr {$expected * 1e3}]
spice::figure step_ratio [expr {$step / $expected}]
if {$step <= 0} {
    puts stderr "pump: vctrl stepped the wrong way ([format %.2f [expr {$step * 1e3}]] mV)"
    exit 1
}
