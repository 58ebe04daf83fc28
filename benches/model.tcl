# Loop model bench
source benches/lib/spice.tcl
source benches/lib/ring.tcl
source benches/lib/loop.tcl
source benches/lib/model.tcl
source benches/lib/gain.tcl

set vdd [spice::env SIGNOFF_VDD]
set temperature [spice::env SIGNOFF_TEMP]
set corner [spice::env SIGNOFF_CORNER]
set folder [spice::env SIGNOFF_DIR]
set started [clock seconds]
set noise_grid "set decade = 5\nset fmin = 1e3\nset fmax = 3e9\n"
puts "model: corner $corner at $temperature C"
puts "ring: corner $corner at $temperature C"

# Hand the measured lines to the model and return what it prints
proc ask {command args} {
    global folder temperature corner
    set path [file join $folder measured.txt]
    set channel [open $path w]
    puts $channel [join $model::measured "\n"]
    close $channel
    return [exec python3 -m model.bench $command $path --temp $temperature --corner $corner {*}$args]
}

# Keep the 'name = value' and prefixed lines that a measurement prints
proc keep {output} {
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+ = \S+|\w+: .*)$} $line]} {
            model::note $line
        } else {
            puts $line
        }
    }
}

# Window levels, pump currents, preset switch, hold leakage at 125 C and the filter
model::note "vdd_v = $vdd"
spice::run_deck model_filter.sp ""
keep [exec python3 -m measure.blocks filter $folder]
set params "[loop::trim 3].control\nset vdd = $vdd\nset low = 0.15\nset high = [expr {$vdd - 0.15}]\nset step = 0.01\nset delta = 0.01\n.endc\n"
set log [spice::run_deck model_pump.sp $params]
foreach name {vlo_v vref_v vhi_v trim_ratio_7} {
    model::note "$name = [spice::value $log $name]"
}
keep [exec python3 -m measure.blocks pump $folder --vref [spice::value $log vref_v]]

# Walk the ring, and at the typical corner take its sensitivity and noise, as the model asks.
# A walk that stops with its step too small takes one more request for its rest.
set request {}
for {set step 1} {$step <= 16} {incr step} {
    set request [ask next]
    puts "model: next is [lindex $request 0] [lindex $request 1]"
    switch -- [lindex $request 0] {
        walk {
            lassign $request - name where items
            set points {}
            foreach item [split $items ,] {
                lappend points [split $item :]
            }
            # The first walk's probes need all of its points, and any other walk keeps what it finished
            set result [model::walk ${name}_$step $points [expr {$where eq "corner" ? {} : $where}] {} 0 [expr {$name ne "ring_first"}]]
            if {$name eq "ring_first"} {
                set wave [dict get $result wave]
                set ends [dict get $result ends]
                keep [exec python3 -m measure.walk wake $wave --stop [dict get $result stop] \
                    --enable [dict get $result enable] --ends [lindex $ends 0]]
                keep [exec python3 -m measure.walk settle $wave --stop [dict get $result stop] --ends [join $ends ,]]
            }
        }
        isf {
            lassign $request - name band vctrl stop kicks charge code
            set kicks [split $kicks ,]
            set result [model::walk $name [list [list $band $vctrl $stop]] {} $kicks $charge]
            set wave [dict get $result wave]
            keep [exec python3 -m measure.walk isf $wave --stop $stop --kicks [join $kicks ,] --charge $charge]

            # Device noise at the same point, from bias points before the first kick, and the detector
            set positions [model::ring_noise $wave $stop [expr {[lindex $kicks 0] - 20e-12}] $band $vctrl $noise_grid]
            model::pump_noise $vctrl $code $noise_grid
            keep [exec python3 -m measure.blocks noise $folder --positions [join $positions ,] --mirror]
            model::detector $vctrl $code
        }
        gain {
            lassign $request - band vctrl code
            set detector [gain::detector $vdd $vctrl $code 0 model_gain]
            puts [format "model: detector-pump gain at the N = 12 lock point, band %d, %.4f V, code %d, Icp %.3f uA" \
                $band $vctrl $code [dict get $detector icp_ua]]
            foreach name {gain_lock_delay_ps gain_slope_fc_per_ps gain_ratio} key {lock_delay_ps slope_fc_per_ps gain_ratio} {
                model::note "$name = [dict get $detector $key]"
            }
        }
        done {
            break
        }
        default {
            error "model: the model asked for '$request'"
        }
    }
}
if {$request ne "done"} {
    error "model: the measurements were not complete after [expr {$step - 1}] requests"
}

# Run the model
puts "model: [llength $model::measured] measured lines in [expr {[clock seconds] - $started}] s"
foreach line [split [ask figures --table [file join $folder phase_noise.csv]] "\n"] {
    puts $line
}
puts "model: bench took [expr {[clock seconds] - $started}] s"
