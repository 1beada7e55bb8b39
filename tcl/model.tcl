# Runs of the real-number model in Icarus
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable executable model_tb.vvp
}

proc ::model::compile {directory} {
    variable root
    variable executable
    set output [file join $directory $executable]
    if {[catch {exec iverilog -g2012 -o $output [file join $root rtl jarrah_loop_model.sv] \
            [file join $root benches model_tb.sv]} message]} {
        error "model: iverilog failed: $message"
    }
    return $output
}

# One run; settings is a dict of plusargs (model parameters and bench options).
# Returns the record's path.
proc ::model::run {directory settings record} {
    variable executable
    set arguments {}
    dict for {name value} $settings {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "model: '$name' is not a parameter name"
        }
        lappend arguments "+$name=$value"
    }
    set path [file join $directory $record]
    file delete -force $path
    if {[catch {exec vvp -n [file join $directory $executable] {*}$arguments +record=$path} output]} {
        error "model: vvp failed: $output"
    }
    if {[regexp -nocase -line {^.*(error|warning|cannot).*$} $output line]} {
        error "model: vvp said: $line"
    }

    # every setting must come back as the model took it
    set taken [dict create]
    foreach {- name value} [regexp -all -inline -line {^parameter (\w+) = (\S+)$} $output] {
        dict set taken $name $value
    }
    dict for {name value} $settings {
        if {![dict exists $taken $name]} {
            error "model: the model has no parameter $name"
        }
        set back [dict get $taken $name]
        if {![string is double -strict $value] || abs($back - $value) > 1e-5 * abs($value)} {
            error "model: $name = $value came back as $back"
        }
    }
    if {![file exists $path]} {
        error "model: the run wrote no record $path"
    }
    return $path
}

proc ::model::sndr {directory settings record} {
    set path [run $directory $settings $record]
    dict get [spectrum::sndr [spectrum::read_record $path]] sndr_db
}

# Plain mean of a +1/-1 record
proc ::model::mean {directory settings record} {
    set bits [spectrum::read_record [run $directory $settings $record]]
    if {[llength $bits] == 0} {
        error "model: empty record"
    }
    set sum 0
    foreach bit $bits {
        if {$bit ne "1" && $bit ne "-1"} {
            error "model: '$bit' in the record is not +1 or -1"
        }
        incr sum $bit
    }
    expr {double($sum) / [llength $bits]}
}

proc ::model::msa {directory settings record} {
    set path [run $directory [dict merge $settings {ramp 1 samples 100000 clip 0}] $record]
    set inputs {}
    set states {}
    foreach line [spectrum::read_record $path] {
        if {[llength $line] != 2} {
            error "model: ramp record line '$line' does not hold an input and a state"
        }
        lassign $line input state
        lappend inputs $input
        lappend states $state
    }
    spectrum::msa $inputs $states
}
