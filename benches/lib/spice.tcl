# ngspice runs for command benches
#
# A command bench starts in the project's root with SIGNOFF_HEADER (models,
# corner, parameters), SIGNOFF_NETLIST (the listed cells) and SIGNOFF_DIR set.
# Every deck is a file under benches/ that includes both, and its log is
# checked before any figure is read from it.

namespace eval spice {
    variable root [pwd]
}

proc spice::env {name} {
    if {![info exists ::env($name)]} {
        error "spice: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Read a whole file, naming it when it is missing
proc spice::slurp {path} {
    if {![file readable $path]} {
        error "spice: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run one of the bench decks kept under benches/ in the bench's folder. The
# deck includes header.spice and cells.spice, which signoff writes there, and
# params.spice, written here from the given text (parameters, sources, the
# levels above the cells and control vectors), so a deck also runs by hand
# from any run folder. A copy of each run's parameters stays as NAME.params.spice.
#
# A deck takes params.spice in where its varying devices stand, because the
# order of the devices sets the solver's matrix order and with it the low
# digits of every result. Where they stand in several places, the text is a set
# of sections (.lib NAME ... .endl NAME) that the deck takes in with
# '.lib params.spice NAME' at each place. Such a deck reads nothing outside its
# sections, so its levels come inside one of them.
proc spice::run_deck {deck params {name ""} {levels {}}} {
    variable root
    set folder [spice::env SIGNOFF_DIR]
    set path [file join $root benches $deck]
    if {![file readable $path]} {
        error "spice: cannot read the deck $path"
    }
    if {$name eq ""} {
        set name [file rootname [file tail $deck]]
    }
    foreach part {header cells} variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set copy [file join $folder $part.spice]
        if {[file normalize [spice::env $variable]] ne [file normalize $copy]} {
            file copy -force [spice::env $variable] $copy
        }
    }

    set text "* parameters of $name\n"
    foreach level $levels {
        append text ".include [file join $root spice $level.sp]\n"
    }
    append text "$params\n"
    foreach file [list params.spice $name.params.spice] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }

    set log [file join $folder $name.log]
    puts "spice: running $name ($deck)"
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set failed [catch {exec -ignorestderr ngspice -b $path >& $log} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set output [spice::slurp $log]
    spice::check $name $output $failed $log
    puts [format "spice: %s done in %.1f s" $name $seconds]
    return $output
}

# Fail on anything in a log that voids its results
proc spice::check {name output failed log} {
    set fatal {^\s*(Error|ERROR|Fatal|FATAL)\M|simulation\(s\) aborted|Timestep too small|doAnalyses|no such command|Unable to open|Undefined parameter|Too (few|many) parameters}
    foreach line [split $output "\n"] {
        if {[regexp -- $fatal $line]} {
            error "spice: $name failed: [string trim $line] (see $log)"
        }
    }
    if {$failed} {
        error "spice: $name exited with an error (see $log)"
    }
}

# Every value printed as 'name = number' in a log, in order
proc spice::values {output name} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp -nocase -- "^\\s*${name}\\s*=\\s*(\\S+)" $line -> value]} {
            lappend found $value
        }
    }
    return $found
}

# Node and level pairs of the .ic lines that wrnodev writes, as a flat list
proc spice::written_levels {text} {
    set pairs {}
    foreach {- node volts} [regexp -all -inline -line {^\.ic v\(([^)]+)\) = (\S+)$} $text] {
        lappend pairs $node $volts
    }
    return $pairs
}

# Nodesets from the 'node = level' lines that an op with 'print all' logs,
# leaving out the nodes that match the pattern given
proc spice::nodesets {output {leave {}}} {
    set nodesets ""
    foreach line [split $output "\n"] {
        if {[regexp {^\s*([a-z][\w.]*)\s*=\s*(\S+)\s*$} $line -> node level] && [string is double -strict $level]
                && ($leave eq {} || ![regexp -- $leave $node])} {
            append nodesets ".nodeset v($node)=$level\n"
        }
    }
    return $nodesets
}

# One measured value; a missing, failed or garbled one stops the bench
proc spice::value {output name} {
    set found [spice::values $output $name]
    if {[llength $found] == 0} {
        error "spice: no value of $name in the log"
    }
    set value [lindex $found end]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "spice: $name reads '$value', not a number"
    }
    return $value
}

# Run a Python measurement and return the figures it prints as a dict,
# passing its other lines on as progress
proc spice::measured {module arguments} {
    set figures [dict create]
    foreach line [split [exec python3 -m $module {*}$arguments] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            puts $line
        }
    }
    return $figures
}

# Print a figure for signoff
proc spice::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
