# Folding circuit bench

source benches/lib/spice.tcl

set folder [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
set curve [file join $folder fold_curve.txt]
file delete -force $curve

# Sweep wider than the window so each side's full current is on the curve
set first 0.05
set last 0.65
set step 0.01
set full_low [expr {$vdd / 2.0 - 0.25}]

# Take the window ends as 0.20 V and vdd - 0.20 V, which is 0.50 V at tt
set window_low 0.20
set window_high [expr {$vdd - 0.20}]

# Compare the bias's own vref with vref moved 50 mV down and up
set cases {nominal low high}

# Set the sweep and the curve file of the deck
set params ".control\n"
append params "set fold_first = \"$first\"\nset fold_stop = \"[expr {$last + $step / 2}]\"\nset fold_step = \"$step\"\n"
append params "set fold_curve = \"$curve\"\n.endc\n"

# Run the sweep
puts "fold: vctrl $first to $last V in 10 mV steps, vref nominal and +/- 50 mV"
set log [spice::run_deck fold_sweep.sp $params]

# Read the curve back, refusing a short or garbled file
set channel [open $curve r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
set expected [expr {int(round(($last - $first) / $step)) + 1}]
set rows [lrange $lines 1 end]
if {[llength $rows] != $expected} {
    error "fold: curve has [llength $rows] rows, expected $expected"
}
set table {}
foreach row $rows {
    set fields [regexp -all -inline {\S+} $row]
    if {[llength $fields] != 24} {
        error "fold: curve row has [llength $fields] fields: $row"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "fold: curve field '$field' is not a number"
        }
    }
    lappend table $fields
}

# Interpolate one case's current at one vctrl
proc current {table index vctrl} {
    if {$vctrl < [lindex [lindex $table 0] 0] - 1e-9} {
        error "fold: vctrl $vctrl is outside the sweep"
    }
    set column [expr {3 + 7 * ($index - 1)}]
    set previous {}
    foreach row $table {
        set x [lindex $row 0]
        set y [expr {[lindex $row $column] * 1e6}]
        if {$previous ne {} && $x >= $vctrl - 1e-9} {
            lassign $previous x0 y0
            if {$x == $x0} {
                return $y
            }
            return [expr {$y0 + ($y - $y0) * ($vctrl - $x0) / ($x - $x0)}]
        }
        set previous [list $x $y]
    }
    error "fold: vctrl $vctrl is outside the sweep"
}

# Print the curves over the window
foreach case $cases index {1 2 3} {
    set line "fold: vref $case,"
    for {set step_index 0} {$step_index <= 30} {incr step_index 3} {
        set vctrl [expr {$window_low + ($window_high - $window_low) * $step_index / 30.0}]
        append line [format " %.2f:%.2f" $vctrl [current $table $index $vctrl]]
    }
    puts "$line uA"
}

# Take the fall from vref to the top of the window at the bias's own vref
set vref [lindex [lindex $table 0] 1]
set at_vref [current $table 1 $vref]
set end_low [current $table 1 $window_low]
set end_high [current $table 1 $window_high]
set top [expr {$end_high / $at_vref}]
puts [format "fold: %.2f uA at vref %.1f mV, ends %.2f and %.2f uA" \
    $at_vref [expr {$vref * 1000.0}] $end_low $end_high]

# Report the fold's own supply power at the window's low end
foreach row $table {
    if {abs([lindex $row 0] - $window_low) < 1e-6} {
        puts [format "fold: supply power %.1f uW at vctrl %.2f V, iref not included" \
            [expr {[lindex $row 2] * 1e6}] $window_low]
    }
}

# Compare the low end of the window with the full current below it, for each vref
set full_low_ua [current $table 1 $full_low]
puts [format "fold: full current %.2f uA at %.2f V" $full_low_ua $full_low]
set shoulder 0.0
foreach case $cases index {1 2 3} {
    set low [current $table $index $window_low]
    set error_low [expr {100.0 * abs($full_low_ua - $low) / $full_low_ua}]
    set ratio [expr {[current $table $index $window_high] / $low}]
    puts [format "fold: vref %s, low shoulder %.1f %%, top over low end %.3f" $case $error_low $ratio]
    set shoulder [expr {max($shoulder, $error_low)}]
}

# Take tail margins in the window wherever the pair steers at least 5 % of its tail to the output
set margin 1e9
set margin_all 1e9
set least_vds 1e9
foreach row $table {
    set vctrl [lindex $row 0]
    if {$vctrl < $window_low - 1e-9 || $vctrl > $window_high + 1e-9} {
        continue
    }
    foreach index {1 2 3} {
        set base [expr {3 + 7 * ($index - 1)}]
        foreach offset {1 4} {
            set vds [lindex $row [expr {$base + $offset}]]
            set vdsat [lindex $row [expr {$base + $offset + 1}]]
            set share [lindex $row [expr {$base + $offset + 2}]]
            set slack [expr {($vds - $vdsat) * 1000.0}]
            set margin_all [expr {min($margin_all, $slack)}]
            if {$share >= 0.05} {
                set margin [expr {min($margin, $slack)}]
                set least_vds [expr {min($least_vds, $vds * 1000.0)}]
            }
        }
    }
}
if {$margin > 1e8} {
    error "fold: no tail steered current in the window"
}
puts [format "fold: least steering tail Vds %.0f mV, margin %.0f mV (%.0f mV over every point)" \
    $least_vds $margin $margin_all]

# Report the figures
spice::figure fold_top_ratio $top
spice::figure shoulder_err_pct $shoulder
spice::figure tail_margin_min_mv $margin
