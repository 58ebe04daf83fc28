# Slack of the routed block on a given SPEF
source [file join [file dirname [info script]] reports.tcl]
source $::env(SCRIPTS_DIR)/load.tcl

# Check the inputs
if {![info exists ::env(WIRE2X_SPEF)]} {
    error "wire2x: WIRE2X_SPEF is not set"
}
set spef [file normalize $::env(WIRE2X_SPEF)]
foreach path [list [file join $::env(RESULTS_DIR) 6_final.odb] [file join $::env(RESULTS_DIR) 6_final.sdc] $spef] {
    if {![file readable $path]} {
        error "wire2x: cannot read $path"
    }
}

# Load the block as the final report does, on the given parasitics
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
puts "wire2x: parasitics from $spef"
read_spef $spef

# Stop on a loaded net that the SPEF leaves without parasitics. OpenRCX writes
# no net for an output that drives nothing (a half adder's unused SN or CON, the
# clock tree's dummy loads), so those drivers are expected here.
with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers} \
          $annotation -> unannotated pins partial]} {
    error "wire2x: unparsed parasitic annotation report"
}
if {[llength $pins] != $unannotated + $partial} {
    error "wire2x: the annotation report lists [llength $pins] drivers for [expr {$unannotated + $partial}]"
}
foreach pin $pins {
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net ni {"" NULL} && ([get_pins -quiet -of_objects $net -filter "direction == input"] ne ""
                       || [get_ports -quiet -of_objects $net] ne "")} {
        error "wire2x: the net of $pin has loads and no parasitics in $spef"
    }
}
puts "wire2x: every loaded net has parasitics, $unannotated unloaded drivers have none"

# Worst slack at each corner, in ps
set slack [dict create]
foreach corner $flowreport::corners {
    foreach {check delay} {setup max hold min} {
        set value [flowreport::number [worst_slack -corner $corner -$delay] "$check slack at $corner" $spef]
        if {abs($value) > 1e6} {
            error "wire2x: no constrained $check path at $corner"
        }
        dict set slack $check $corner $value
    }
}

# Compare with the flow's own final slack when asked to
if {[info exists ::env(WIRE2X_REFERENCE)]} {
    set path $::env(WIRE2X_REFERENCE)
    set tolerance 2.0
    flowreport::agree $slack [flowreport::corner_slack [flowreport::slurp $path] $path] $tolerance $path
    puts "wire2x: slack agrees with the flow's final report within $tolerance ps"
}

# Print the figures in ns, as the flow bench does
flowreport::print_slack wire2x $slack

# The router's count belongs to the layout, which a parasitic scale leaves as it is
set path [file join $::env(LOG_DIR) 5_2_route.json]
puts "wire2x: route violations of the routed layout, unchanged by the parasitics"
flowreport::figure route_violations [flowreport::route_violations [flowreport::slurp $path] $path]
