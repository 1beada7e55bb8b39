# The noise bench's .noise integration must give kT/C on an RC within 2 %
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set status [catch {exec signoff sim signoff/jarrah_loop.toml ktc --corner tt 2>@1} output]
puts $output
if {$status == 0 && [regexp {ktc_error_pct=(-?[0-9.]+)} $output -> error] && abs($error) <= 2.0} {
    puts "ktc: 1 passed, 0 failed"
} else {
    puts "ktc: 0 passed, 1 failed (the RC deck is more than 2 % off kT/C, or did not run)"
    exit 1
}
