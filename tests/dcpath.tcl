# The noise bench must stop when its DC path is lost. A copy of the project gets
# tests/faults/no_dc_path.patch, and its noise run at tt must end with the bench's error.
set root [file normalize [file join [file dirname [info script]] ..]]
set copy [file join $root build dcpath]
file delete -force $copy
file mkdir $copy
exec rsync -a --exclude /build --exclude /.git $root/ $copy/
file mkdir [file join $copy build]
exec rsync -a [file join $root build layout] [file join $root build merged] [file join $copy build]
exec patch -p1 -d $copy -i [file join $root tests faults no_dc_path.patch]

cd $copy
set status [catch {exec signoff sim signoff/jarrah_loop.toml noise --corner tt 2>@1} output]
set stopped [regexp {lost its DC path} [exec cat {*}[glob -nocomplain build/signoff/*/spec/noise/tt/run.log]]]
set figure [regexp {inband_uv\s*=} $output]
if {$stopped && !$figure} {
    puts "dcpath: 1 passed, 0 failed"
} else {
    puts $output
    puts "dcpath: 0 passed, 1 failed (the noise bench ran on without its DC path)"
    exit 1
}
