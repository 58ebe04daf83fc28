# Threshold mismatch on copies of the listed cells

namespace eval mismatch {
    variable cells [dict create]
    variable copies ""
    variable devices [dict create]
    variable form instances
}

# Read the listed cells, one line per statement with inline comments removed
proc mismatch::read_cells {path} {
    variable cells
    set lines {}
    foreach line [split [spice::slurp $path] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set name {}
    set body {}
    foreach line $lines {
        set line [string trim [regsub {(\s\$|;|//).*$} $line {}]]
        if {$line eq {} || [string match "\\**" $line]} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name header]} {
            set body {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            dict set cells $name [list $header $body]
            set name {}
        } elseif {$name ne {}} {
            lappend body $line
        }
    }
    return $cells
}

# Draw one threshold offset from a Gaussian (Box-Muller)
proc mismatch::gaussian {} {
    set first [expr {max(rand(), 1e-12)}]
    set second [expr {rand()}]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1) * $second)}]
}

# Start a new set of copies, for one seed
proc mismatch::clear {} {
    variable copies
    variable devices
    set copies ""
    set devices [dict create]
}

# Copy a cell for one instance, with its own offset on every transistor,
# and return the copy's name. Subcircuits inside it get copies of their own.
proc mismatch::spread {cell tag deviation} {
    variable cells
    variable copies
    variable devices
    if {![dict exists $cells $cell]} {
        error "mismatch: no cell $cell in the netlist"
    }
    set copy ${cell}_$tag
    lassign [dict get $cells $cell] header body
    set text ".subckt $copy $header\n"
    foreach line $body {
        set first [string index $line 0]
        if {[string equal -nocase $first N]} {
            append text [mismatch::units $line $deviation]
            dict incr devices $cell [mismatch::multiplier $line]
        } elseif {[string equal -nocase $first X]} {
            set words [split [regsub -all {\s+} $line " "]]
            set index [expr {[llength $words] - 1}]
            while {[string first = [lindex $words $index]] >= 0} {
                incr index -1
            }
            set child [mismatch::spread [lindex $words $index] ${tag}_[lindex $words 0] $deviation]
            append text "[join [lreplace $words $index $index $child]]\n"
        } else {
            append text "$line\n"
        }
    }
    append text ".ends $copy\n"
    append copies $text
    return $copy
}

# The unit count of a transistor line, from its m= (1 without one)
proc mismatch::multiplier {line} {
    if {![regexp -nocase {\sm=(\S+)} $line -> count]} {
        return 1
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "mismatch: m=$count is not a unit count in: $line"
    }
    return $count
}

# Set how a line with m=N takes its offsets: instances writes it out as N
# instances with a draw each, mean keeps the line at the mean of its N draws
proc mismatch::form {name} {
    variable form
    if {$name ni {mean instances}} {
        error "mismatch: the form of a unit group is mean or instances, not '$name'"
    }
    set form $name
}

# Write a transistor line with the offsets of its units. A line with m=N stands
# for N unit instances in the layout, so every unit draws its own offset. The
# mean form matches the units only to first order (doc/quad.rst), and both forms
# draw the same numbers in the same order.
proc mismatch::units {line deviation} {
    variable form
    set count [mismatch::multiplier $line]
    set offsets {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend offsets [expr {$deviation * [mismatch::gaussian]}]
    }
    if {$count == 1} {
        return [format "%s delvtrand=%.6f\n" $line [lindex $offsets 0]]
    }
    if {$form eq "mean"} {
        return [format "%s delvtrand=%.6f\n" $line [expr {[tcl::mathop::+ {*}$offsets] / $count}]]
    }
    set words [split [regsub -all {\s+} [regsub -nocase {\sm=\S+} $line {}] " "]]
    set name [lindex $words 0]
    set text ""
    set unit 0
    foreach offset $offsets {
        incr unit
        append text [format "%s %s delvtrand=%.6f\n" ${name}_$unit [join [lrange $words 1 end]] $offset]
    }
    return $text
}

# Transistors that received an offset, by cell, since the last clear
proc mismatch::counts {} {
    variable devices
    return $devices
}

# Write the copies made since the last clear
proc mismatch::write {path} {
    variable copies
    set channel [open $path w]
    puts -nonewline $channel $copies
    close $channel
}

# Check that delvtrand moves the drain current of a kit device, so a
# seeded run cannot pass on offsets that the model ignores
proc mismatch::check {name} {
    set ratio [spice::value [spice::run_deck mismatch_check.sp "" $name] current_ratio]
    puts [format "mismatch: 20 mV of delvtrand scales the drain current by %.3f" $ratio]
    if {abs($ratio - 1.0) < 0.05} {
        error "mismatch: delvtrand does not move the device current"
    }
    return $ratio
}

# The copies made since the last clear, as netlist text
proc mismatch::text {} {
    variable copies
    return $copies
}

# Set one threshold offset on the transistors of one copy whose names match
# any of the glob patterns, in copies text from mismatch::text. A unit written
# out from m=N is named after its line (Nmain_4_1 to Nmain_4_16), so the line's
# pattern takes every unit in either form. Moving an m=N line moves its N units.
# Returns the text and the number of units moved.
proc mismatch::shift {text copy patterns offset} {
    set result ""
    set inside 0
    set moved 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal $name $copy]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [string equal -nocase [string index $line 0] N]} {
            set name [lindex [split $line " "] 0]
            foreach pattern $patterns {
                if {[string match $pattern $name]} {
                    if {![regsub {\sdelvtrand=\S+} $line [format " delvtrand=%.6f" $offset] line]} {
                        error "mismatch: no delvtrand on $name in $copy"
                    }
                    incr moved [mismatch::multiplier $line]
                    break
                }
            }
        }
        append result "$line\n"
    }
    if {$moved == 0} {
        error "mismatch: no transistor of $copy matches [join $patterns {, }]"
    }
    return [list $result $moved]
}
