# Behavioural view bench
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib logic.tcl]

namespace eval beh {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable table [file join $root rtl beh loop_tt_0p70v_25c.hex]
}

proc beh::main {folder table} {
    variable root
    file mkdir $folder
    if {![file readable $table]} {
        error "beh: cannot read the loop table $table"
    }

    # Build with Icarus, the register block translated by Yosys
    set image [file join $folder beh_tb.vvp]
    logic::run build $folder [list [logic::tool iverilog] -g2012 -o $image -s beh_tb -Pbeh_tb.LoopTable="$table" \
        {*}[logic::sources $folder] [file join $root rtl beh vq_pll_beh.sv] [file join $root tb beh_tb.sv]]

    # Run the cases; an error from the view or the bench fails the run
    set output [logic::run bench $folder [list [logic::tool vvp] -n $image] {^((?:beh|vq_pll_beh): .*)$}]
    set lines [split $output "\n"]
    foreach line $lines {
        if {[regexp {^(ERROR|FATAL|WARNING)} $line]} {
            error "beh: the simulation reports '$line', see [file join $folder bench.log]"
        }
    }
    if {[lsearch -regexp $lines {^beh: done at }] < 0} {
        error "beh: the bench stopped before its end, see [file join $folder bench.log]"
    }
}

set folder [lindex $argv 0]
if {$folder eq "" || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/beh.tcl FOLDER ?LOOP_TABLE?"
    exit 2
}
set table $beh::table
if {[llength $argv] == 2} {
    set table [lindex $argv 1]
}
if {[catch {beh::main [file normalize $folder] [file normalize $table]} message]} {
    puts stderr $message
    exit 1
}
