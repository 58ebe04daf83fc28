# Threshold mismatch on copies of the listed cells

namespace eval mismatch {
    variable cells [dict create]
    variable copies ""
    variable devices [dict create]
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

# Write a transistor line as its units, each with an offset of its own.
# A line with m=N stands for N unit instances in the layout, so it is
# written out as N instances rather than sharing one offset.
proc mismatch::units {line deviation} {
    set count [mismatch::multiplier $line]
    if {$count == 1} {
        return [format "%s delvtrand=%.6f\n" $line [expr {$deviation * [mismatch::gaussian]}]]
    }
    set words [split [regsub -all {\s+} [regsub -nocase {\sm=\S+} $line {}] " "]]
    set name [lindex $words 0]
    set text ""
    for {set unit 1} {$unit <= $count} {incr unit} {
        append text [format "%s %s delvtrand=%.6f\n" ${name}_$unit [join [lrange $words 1 end]] \
            [expr {$deviation * [mismatch::gaussian]}]]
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

# Set one offset on every unit of a device in one copy, in copies text, and
# return the text with the count of units changed
proc mismatch::shifted {copies copy device offset} {
    set text {}
    set inside 0
    set hits 0
    foreach line [split $copies "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal $name $copy]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp "^(\\S+)\\s" $line -> instance]
                  && ([string equal -nocase $instance $device] || [regexp -nocase "^${device}_\\d+$" $instance])} {
            if {![regexp {delvtrand=\S+} $line]} {
                error "mismatch: $instance in $copy has no offset to set"
            }
            set line [regsub {delvtrand=\S+} $line [format delvtrand=%.6f $offset]]
            incr hits
        }
        lappend text $line
    }
    if {$hits == 0} {
        error "mismatch: no device $device in $copy"
    }
    return [list [join $text "\n"] $hits]
}
