# Logic runs: lint, synthesis, power, the reset test and the loop bench

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable top vq_logic
    variable reference_ns 4.0

    # Icarus cannot read the generated register block's unpacked structs, nor the wrapper
    # that connects them, so Yosys translates these into one Verilog module for it
    variable translated {rtl/gen/vq_regs_csr_pkg.sv rtl/gen/vq_regs_csr.sv rtl/vq_regs.sv}
    variable translated_top vq_regs

    # Waivers for the generated files' own style warnings
    variable waivers rtl/generated.vlt

    # Cells the kit's flow keeps out of synthesis
    variable dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}

    # Toggles per net in each reference cycle for report_power. In LOCKED only
    # the fb counter (two toggles a cycle over its binary bits, one over its
    # Gray bits), the two synchroniser stages (one each) and the window counter
    # (two over eight bits) move, about 7 toggles a cycle over 179 flops, or
    # 0.04 a flop. Taking 0.1 for every net covers the subtractor and comparators
    # behind them, and the search, whose counters run at the same rates.
    variable activity 0.1
}

# A tool on PATH, or an error that names it
proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "logic: $name is not installed"
    }
    return [lindex $path 0]
}

# Source files of the logic, in compile order. Given a folder, the list is for Icarus,
# with the files that it cannot read translated by Yosys into one file there.
proc logic::sources {{folder ""}} {
    variable root
    variable translated
    variable translated_top
    set list [file join $root rtl vq_logic.f]
    if {![file readable $list]} {
        error "logic: cannot read $list"
    }
    set channel [open $list r]
    set files {}
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        set path [file join $root $line]
        if {![file readable $path]} {
            error "logic: cannot read $path, listed in $list"
        }
        lappend files $path
    }
    close $channel
    if {$folder eq ""} {
        return $files
    }

    # Translate the register block and put it in the wrapper's place
    set folder [file normalize $folder]
    file mkdir $folder
    set output [file join $folder $translated_top.v]
    file delete -force $output
    foreach name $translated {
        if {[lsearch -exact $files [file join $root $name]] < 0} {
            error "logic: $name is not listed in $list, so it cannot be translated for Icarus"
        }
    }
    set script "read_slang --top $translated_top [join $files { }]
hierarchy -top $translated_top
proc
opt_clean
write_verilog -noattr $output
"
    set path [file join $folder translate.ys]
    set channel [open $path w]
    puts -nonewline $channel $script
    close $channel
    logic::run translate $folder [list [logic::tool yosys] -q -s $path]
    if {![file readable $output] || ![regexp -line "^module $translated_top\\(" [spice::slurp $output]]} {
        error "logic: Yosys wrote no module $translated_top to $output, see [file join $folder translate.log]"
    }

    set icarus {}
    foreach path $files {
        set name [string range $path [string length $root]+1 end]
        if {$name eq [lindex $translated end]} {
            lappend icarus $output
        } elseif {[lsearch -exact $translated $name] < 0} {
            lappend icarus $path
        }
    }
    return $icarus
}

# Typical ASAP7 Liberty of the flow's RVT cells
proc logic::liberty {{corner TT}} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "logic: FLOW_HOME is not set, so the ASAP7 Liberty cannot be found"
    }
    set folder [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
    set files {}
    foreach pattern [list "asap7sc7p5t_SEQ_RVT_${corner}_nldm_*.lib" \
                         "asap7sc7p5t_SIMPLE_RVT_${corner}_nldm_211120.lib*" \
                         "asap7sc7p5t_INVBUF_RVT_${corner}_nldm_*.lib*" \
                         "asap7sc7p5t_AO_RVT_${corner}_nldm_*.lib*" \
                         "asap7sc7p5t_OA_RVT_${corner}_nldm_*.lib*"] {
        set found [lsort [glob -nocomplain -directory $folder $pattern]]
        if {[llength $found] == 0} {
            error "logic: no Liberty file $pattern in $folder"
        }
        lappend files [lindex $found 0]
    }
    return $files
}

# Run a command with its output in a log; a non-zero exit fails with the log's tail.
# Lines that match the echo pattern are printed as they come, from its first group.
proc logic::run {name folder command {echo ""}} {
    set log [file join $folder $name.log]
    puts "logic: running $name"
    flush stdout
    set started [clock milliseconds]
    set channel [open $log w]
    set pipe [open |[concat $command [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $channel $line
        if {$echo ne "" && [regexp -- $echo $line -> shown]} {
            puts $shown
            flush stdout
        }
    }
    close $channel
    set failed [catch {close $pipe} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set output [spice::slurp $log]
    if {$failed} {
        set tail [join [lrange [split [string trim $output] "\n"] end-15 end] "\n"]
        error "logic: $name failed ($message), see $log:\n$tail"
    }
    puts [format "logic: %s done in %.1f s" $name $seconds]
    return $output
}

# Verilator lint with every warning; any warning fails
proc logic::lint {folder} {
    variable top
    variable root
    variable waivers
    set output [logic::run lint $folder [list [logic::tool verilator] --lint-only -Wall --top-module $top \
        [file join $root $waivers] {*}[logic::sources]]]
    foreach line [split $output "\n"] {
        if {[regexp {^%(Warning|Error)} $line]} {
            error "logic: lint reports '$line', see [file join $folder lint.log]"
        }
    }
    puts "logic: lint clean"
}

# Synthesis onto the typical Liberty; fails on a latch or a problem that check finds.
# Returns the mapped netlist.
proc logic::synthesize {folder} {
    variable top
    variable dont_use
    variable reference_ns
    set folder [file normalize $folder]
    file mkdir $folder
    set netlist [file join $folder $top.v]
    set liberty [logic::liberty TT]
    set avoid ""
    foreach pattern $dont_use {
        append avoid " -dont_use $pattern"
    }
    set libraries ""
    foreach file $liberty {
        append libraries " -liberty $file"
    }

    set script ""
    foreach file $liberty {
        append script "read_liberty -lib $file\n"
    }
    append script "read_slang --top $top [join [logic::sources] { }]
hierarchy -check -top $top
synth -top $top -flatten
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*
dfflibmap$avoid -liberty [lindex $liberty 0]
abc -D [expr {int($reference_ns * 1000)}]$avoid$libraries
hilomap -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
opt_clean -purge
check -assert
select -assert-none t:DHLx* t:DLLx* t:\$*
tee -o [file join $folder stat.txt] stat$libraries
write_verilog -noattr -noexpr -nohex -nodec $netlist
"
    set path [file join $folder synth.ys]
    set channel [open $path w]
    puts -nonewline $channel $script
    close $channel

    logic::run synth $folder [list [logic::tool yosys] -q -s $path]
    set stat [spice::slurp [file join $folder stat.txt]]
    if {![regexp {Chip area for (?:top )?module '\\?vq_logic':\s+([0-9.]+)} $stat -> area]} {
        error "logic: no chip area in [file join $folder stat.txt]"
    }
    if {![regexp -line {^\s*(\d+)\s+[0-9.]+\s+cells$} $stat -> cells]} {
        error "logic: no cell count in [file join $folder stat.txt]"
    }
    puts [format "logic: synthesised onto the typical Liberty, %d cells, %.1f um2, no latch" $cells $area]
    return $netlist
}

# Power of the logic in mW at the 250 MHz reference, from OpenSTA's report_power
# on the typical Liberty. fb runs at the reference rate, as it does in lock.
proc logic::power_mw {folder} {
    variable top
    variable reference_ns
    variable activity
    set folder [file normalize $folder]
    set netlist [logic::synthesize $folder]

    set script ""
    foreach file [logic::liberty TT] {
        append script "read_liberty $file\n"
    }
    # SDC times default to the Liberty's unit, which is 1 ps in ASAP7
    append script "read_verilog $netlist
link_design $top
set_cmd_units -time ns
create_clock -name ref -period $reference_ns \[get_ports clk_i\]
create_clock -name fb -period $reference_ns \[get_ports fb_i\]
report_clock_properties
set_power_activity -global -activity $activity -duty 0.5
report_power -digits 6
"
    set path [file join $folder power.tcl]
    set channel [open $path w]
    puts -nonewline $channel $script
    close $channel
    set output [logic::run power $folder [list [logic::tool sta] -no_splash -exit $path]]

    set total [logic::power_total $output $reference_ns [file join $folder power.log]]
    set milliwatts [expr {$total * 1e3}]
    puts [format "logic: %.4f mW at %.0f MHz with %.2f toggles a net a cycle (OpenSTA, typical Liberty)" \
        $milliwatts [expr {1e3 / $reference_ns}] $activity]
    return $milliwatts
}

# Total power in W from OpenSTA's output. Every error, every warning but the
# kit Liberty's known one, a clock not at the reference period or a missing
# row of the power table fails.
proc logic::power_total {output reference_ns log} {
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(\[?error|fatal)} $line]} {
            error "logic: OpenSTA reports '$line', see $log"
        }
        if {[regexp -nocase {^\s*\[?warning} $line] && ![regexp {timing group from output port} $line]} {
            error "logic: OpenSTA warns '$line', see $log"
        }
    }
    foreach clock {ref fb} {
        if {![regexp -line "^$clock\\s+(\\S+)\\s" $output -> period] || ![string is double -strict $period]
            || abs($period - $reference_ns) > 1e-6} {
            error "logic: OpenSTA does not time $clock at $reference_ns ns, see $log"
        }
    }
    set start [string first "\nGroup " $output]
    if {$start < 0} {
        error "logic: OpenSTA printed no power report, see $log"
    }
    set report [string range $output $start end]
    set total {}
    foreach group {Sequential Combinational Clock Total} {
        set row "^$group\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)"
        if {![regexp -line $row $report -> internal switching leakage sum]} {
            error "logic: report_power has no $group row, see $log"
        }
        foreach value [list $internal $switching $leakage $sum] {
            if {![string is double -strict $value]} {
                error "logic: report_power's $group row reads '$value', see $log"
            }
        }
        set total $sum
    }
    if {$total <= 0} {
        error "logic: report_power gives a total of $total W, see $log"
    }
    return $total
}

# Outputs seen unknown, from the reset test's log
proc logic::unknown_outputs {output log} {
    set counts [regexp -all -inline -line {^reset: unknown outputs (\d+)$} $output]
    if {[llength $counts] != 2} {
        error "logic: the reset test printed no single count of unknown outputs, see $log"
    }
    if {![regexp -line {^reset: \d+ checks, } $output]} {
        error "logic: the reset test did not reach its end, see $log"
    }
    return [lindex $counts 1]
}

# Icarus reset test; returns the number of outputs seen unknown
proc logic::reset_test {folder} {
    variable root
    file mkdir $folder
    set image [file join $folder reset_tb.vvp]
    logic::run reset_build $folder [list [logic::tool iverilog] -g2012 -o $image -s reset_tb \
        {*}[logic::sources $folder] [file join $root tb reset_tb.sv]]
    set output [logic::run reset $folder [list [logic::tool vvp] -n $image] {^(reset: .*)$}]
    return [logic::unknown_outputs $output [file join $folder reset.log]]
}

# The cocotb bench on Icarus around the loop model. Returns the number of
# failed checks, their names, and the listed misses.
proc logic::bench {folder bands} {
    variable root
    file mkdir $folder
    if {![file readable $bands]} {
        error "logic: cannot read the band table $bands"
    }
    set python [logic::tool python3]
    set config [list $python -m cocotb_tools.config]
    if {[catch {
        set libpython [exec {*}$config --libpython]
        set entry [exec {*}$config --pygpi-entry-point]
        set vpi [exec {*}$config --lib-entry vpi icarus]
    } message]} {
        error "logic: cocotb is not installed for $python ($message)"
    }

    # Compile with a default time unit of 1 ps for every source
    set commands [file join $folder cmds.f]
    set channel [open $commands w]
    puts $channel "+timescale+1ps/1ps"
    close $channel
    set image [file join $folder logic_tb.vvp]
    logic::run bench_build $folder [list [logic::tool iverilog] -g2012 -f $commands -o $image -s logic_tb \
        {*}[logic::sources $folder] [file join $root tb logic_tb.sv]]

    set results [file join $folder logic_results.txt]
    set junit [file join $folder results.xml]
    file delete -force $results $junit
    set saved [array get ::env]
    array set ::env [list PYGPI_PYTHON_BIN $python GPI_USERS "$libpython;$entry" COCOTB_TEST_MODULES bench \
        COCOTB_TOPLEVEL logic_tb TOPLEVEL_LANG verilog COCOTB_RANDOM_SEED 1 COCOTB_RESULTS_FILE $junit \
        PYTHONPATH [join [list [file join $root tb] $root] :] LOGIC_BANDS $bands LOGIC_RESULTS $results]
    set echo {cocotb\.\S+\s+((?:running bench\.|logic: |FAIL ).*)}
    set failed [catch {logic::run bench $folder [list [logic::tool vvp] -m $vpi $image -none] $echo} message]
    array unset ::env
    array set ::env $saved
    if {$failed} {
        error $message
    }

    # Every case that cocotb ran must have reported its checks and passed as a test
    if {![file readable $junit]} {
        error "logic: cocotb wrote no results ($junit)"
    }
    set xml [spice::slurp $junit]
    set tests [regexp -all -inline {<testcase[^>]*?\sname="([^"]+)"} $xml]
    if {[llength $tests] == 0} {
        error "logic: cocotb ran no case"
    }
    if {![file readable $results]} {
        error "logic: the bench wrote no results ($results)"
    }
    set data [logic::results [spice::slurp $results]]
    set failures 0
    set names {}
    set missed {}
    foreach {- test} $tests {
        if {![dict exists $data $test]} {
            incr failures
            lappend names "$test: reported no checks"
            continue
        }
        foreach name [dict get $data $test failed] {
            incr failures
            lappend names $name
        }
        lappend missed {*}[dict get $data $test missed]
        puts [format "logic: %-20s %3d passed, %d failed, %d listed misses" $test [dict get $data $test passed] \
            [llength [dict get $data $test failed]] [llength [dict get $data $test missed]]]
    }
    if {[regexp -all {<failure|<error} $xml] > 0} {
        incr failures
        lappend names "a case ended in a cocotb failure, see $junit"
    }
    return [list $failures $names $missed]
}

# The bench's results: 'case NAME passed N failed M missed K' lines, each followed
# by M 'failed TEXT' lines and K 'missed TEXT' lines for the listed misses
proc logic::results {text} {
    set data [dict create]
    set name ""
    foreach line [split $text "\n"] {
        if {[regexp {^case (\S+) passed (\d+) failed (\d+) missed (\d+)$} $line -> name passed count listed]} {
            dict set data $name [dict create passed $passed count $count listed $listed failed {} missed {}]
        } elseif {[regexp {^(failed|missed) (.*)$} $line -> kind text] && $name ne ""} {
            dict with data $name {
                lappend $kind $text
            }
        } elseif {[string trim $line] ne ""} {
            error "logic: unreadable line in the bench results: '$line'"
        }
    }
    dict for {name case} $data {
        if {[llength [dict get $case failed]] != [dict get $case count]
                || [llength [dict get $case missed]] != [dict get $case listed]} {
            error "logic: case $name lists [llength [dict get $case failed]] of its [dict get $case count] failures\
                and [llength [dict get $case missed]] of its [dict get $case listed] listed misses"
        }
    }
    return $data
}

# Run as a script: tclsh benches/lib/logic.tcl lint|synth|power FOLDER
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join $logic::root benches lib spice.tcl]
    lassign $::argv step folder
    if {$folder eq ""} {
        puts stderr "usage: tclsh benches/lib/logic.tcl lint|synth|power FOLDER"
        exit 2
    }
    switch -- $step {
        lint {logic::lint [file normalize $folder]}
        synth {logic::synthesize $folder}
        power {logic::power_mw $folder}
        default {
            puts stderr "logic: unknown step '$step'"
            exit 2
        }
    }
}
