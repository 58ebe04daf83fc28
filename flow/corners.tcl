# Worst slack at each corner

set path [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $path w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set slack [worst_slack -corner $corner -$delay]
    puts $channel [format "%s %s %.3f" $check $corner $slack]
  }
}
close $channel
puts "Worst slack at each corner written to $path"
