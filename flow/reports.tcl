# Flow report readers

namespace eval flowreport {
    variable corners {slow fast}
}

# Number check with the report named in the error
proc flowreport::number {value what path} {
    if {![string is double -strict $value]} {
        error "flow: $what reads '$value' in $path"
    }
    return $value
}

# Worst setup and hold slack in ps at each corner, from the lines that
# flow/corners.tcl writes: CHECK CORNER SLACK
proc flowreport::corner_slack {text path} {
    variable corners
    set slack [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(setup|hold) (\S+) (\S+)$} $line -> check corner value]} {
            error "flow: unparsed line '$line' in $path"
        }
        flowreport::number $value "$check slack at $corner" $path
        # OpenSTA gives a slack of 1e30 where no path is constrained
        if {abs($value) > 1e6} {
            error "flow: no constrained $check path at $corner in $path"
        }
        if {[dict exists $slack $check $corner]} {
            error "flow: $check slack at $corner given twice in $path"
        }
        dict set slack $check $corner $value
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $slack $check $corner]} {
                error "flow: no $check slack at $corner in $path"
            }
        }
    }
    return $slack
}

# Least value of a dict's values and its key
proc flowreport::worst {values} {
    set worst {}
    dict for {key value} $values {
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $key $value]
        }
    }
    if {$worst eq ""} {
        error "flow: no value to take the worst of"
    }
    return $worst
}

# Violations left by the detailed router, from the route step's metrics
proc flowreport::route_violations {text path} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $found] != 2} {
        error "flow: no single detailedroute__route__drc_errors in $path"
    }
    set count [lindex $found 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "flow: detailedroute__route__drc_errors reads '$count' in $path"
    }
    return $count
}

# Total power in W at each corner, from the report_power section of the
# final report
proc flowreport::power {text path} {
    variable corners
    set start [string first "finish report_power\n" $text]
    if {$start < 0} {
        error "flow: no report_power section in $path"
    }
    set power [dict create]
    set corner ""
    foreach line [lrange [split [string range $text $start end] "\n"] 2 end] {
        if {[string match "=====*" $line]} {
            break
        }
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            continue
        }
        if {[regexp {^Total\s} $line]} {
            if {$corner eq ""} {
                error "flow: a power total before any corner in $path"
            }
            if {![regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[0-9.]+%$} $line -> internal switching leakage total]} {
                error "flow: unparsed power line '$line' in $path"
            }
            foreach value [list $internal $switching $leakage $total] {
                flowreport::number $value "the power total at $corner" $path
            }
            if {$total <= 0} {
                error "flow: power total $total W at $corner in $path"
            }
            dict set power $corner $total
            set corner ""
        }
    }
    foreach corner $corners {
        if {![dict exists $power $corner]} {
            error "flow: no power total at $corner in $path"
        }
    }
    return $power
}

# One figure line as signoff reads it
proc flowreport::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Worst setup and hold slack in ns, then each corner's
proc flowreport::print_slack {bench slack} {
    foreach check {setup hold} {
        lassign [flowreport::worst [dict get $slack $check]] corner value
        puts "$bench: worst $check slack at the $corner corner"
        flowreport::figure ${check}_slack_ns [expr {$value / 1000.0}]
        dict for {corner value} [dict get $slack $check] {
            flowreport::figure ${check}_slack_${corner}_ns [expr {$value / 1000.0}]
        }
    }
}

# Whole file, naming it when it is missing
proc flowreport::slurp {path} {
    if {![file readable $path]} {
        error "flow: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CPU seconds, user and system, of the finished children of this process
proc flowreport::children_cpu {} {
    set text [flowreport::slurp /proc/[pid]/stat]
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    lassign [lrange [split $fields] 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "flow: cannot read the children's CPU time from /proc/[pid]/stat"
    }
    set ticks 100
    catch {set ticks [exec getconf CLK_TCK]}
    return [expr {double($user + $system) / $ticks}]
}

# Slack against the flow's own report, in ps, failing beyond the tolerance
proc flowreport::agree {slack reference tolerance path} {
    variable corners
    foreach check {setup hold} {
        foreach corner $corners {
            set found [dict get $slack $check $corner]
            set expected [dict get $reference $check $corner]
            puts [format "flow: %s slack at %s %.3f ps, %.3f ps in %s" $check $corner $found $expected $path]
            if {abs($found - $expected) > $tolerance} {
                error "flow: $check slack at $corner is $found ps against $expected ps in $path,\
                    more than $tolerance ps apart"
            }
        }
    }
}
