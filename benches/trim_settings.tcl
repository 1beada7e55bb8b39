# Trim bench settings, shared by the bench and its search step
set tclk 195.3125e-9

# code and cycles; the first two cycles of code 16 settle the start
set schedule {16 4 17 2 18 2 20 2 24 2 0 2}
set settle 2

# After the schedule, one more cycle at its last code, then cycles at the searched code.
# The transient stops in the phase 1 that starts them, at the pins' own code time, while
# the search runs.
set cycles [llength [trim::codes $schedule]]
set search_cycle [expr {$cycles + 1}]
set after_cycles 2
set last_code [lindex $schedule end-1]
set stop_time [expr {($search_cycle + 0.5) * $tclk + $trim::code_delay}]
set first_end [expr {($cycles + 1) * $tclk}]
set run_end [expr {($search_cycle + $after_cycles + 1) * $tclk}]
