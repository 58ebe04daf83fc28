# Flow bench of the logic
source [file join [file dirname [info script]] reports.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(SIGNOFF_DIR)]} {
    error "flow: SIGNOFF_DIR is not set; run this bench through signoff"
}
if {![info exists ::env(FLOW_HOME)]} {
    set ::env(FLOW_HOME) /opt/orfs/flow
}
if {![file readable [file join $::env(FLOW_HOME) Makefile]]} {
    error "flow: no ORFS Makefile in $::env(FLOW_HOME)"
}
set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
set config [file join $root flow config.mk]
set design asap7/vq_logic/base

# Start from an empty work folder
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# Run the stock flow to the final report, printing each step as it starts
puts "flow: ORFS $::env(FLOW_HOME) with $config, work folder $work"
flush stdout
set started [clock milliseconds]
set before [flowreport::children_cpu]
set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work finish]
set channel [open $log w]
set pipe [open |[concat $command [list 2>@1]] r]
while {[gets $pipe line] >= 0} {
    puts $channel $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "flow: step $stage"
        flush stdout
    } elseif {[regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)} $line -> count]} {
        puts "flow: detailed route pass, $count violations"
        flush stdout
    }
}
close $channel
if {[catch {close $pipe} message]} {
    set tail [join [lrange [split [string trim [flowreport::slurp $log]] "\n"] end-20 end] "\n"]
    puts stderr $tail
    error "flow: the flow failed ($message), see $log"
}
set seconds [expr {[clock milliseconds] / 1000.0 - $started / 1000.0}]
set cpu [expr {[flowreport::children_cpu] - $before}]
puts [format "flow: done in %.1f min, CPU %.1f min (user and system of every step)" \
    [expr {$seconds / 60.0}] [expr {$cpu / 60.0}]]

# Read the slack at each corner, the router's count and the power
set reports [file join $work reports $design]
set path [file join $reports 6_corners.rpt]
set slack [flowreport::corner_slack [flowreport::slurp $path] $path]
set path [file join $work logs $design 5_2_route.json]
set violations [flowreport::route_violations [flowreport::slurp $path] $path]
set path [file join $reports 6_finish.rpt]
set power [flowreport::power [flowreport::slurp $path] $path]

# Print the figures, slack in ns and power in mW
flowreport::print_slack flow $slack
flowreport::figure route_violations $violations
puts "flow: power of the routed block from the final report_power, every input toggling 0.1 times a 4000 ps\
reference cycle and carried through the logic, clocks at their own periods"
dict for {corner value} $power {
    flowreport::figure power_${corner}_mw [expr {$value * 1e3}]
}
