# Adds up the project's own test logs into one closing line
set passed 0
set failed 0
foreach path $argv {
    if {![file readable $path]} {
        puts "tests: cannot read $path"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
    } elseif {[regexp -line {^\w+: (\d+) passed, (\d+) failed} $text -> pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "tests: no result line in $path"
        exit 1
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
