# ngspice runs and block fits shared by the command benches
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] curve.tcl]

namespace eval ::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable name bench
    variable dir {}
    variable vdd {}
    variable corner {}
    variable tclk 195.3125e-9
    variable vref_design 0.9
    # curve run: cycles, settling cycles among them, largest planned |x1|
    variable curve_cycles 26
    variable curve_settle 2
    variable curve_limit 0.6
    # CPU seconds of each ngspice run, by folder
    variable cpu [dict create]
}

proc ::bench::start {bench} {
    global env
    variable name $bench
    variable dir
    variable vdd
    variable corner
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($variable)] || $env($variable) eq {}} {
            fail "$variable is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set corner $env(SIGNOFF_CORNER)
}

proc ::bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# children's CPU time, in clock ticks, from /proc
proc ::bench::child_ticks {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    expr {[lindex $fields 14] + [lindex $fields 15]}
}

proc ::bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes FOLDER/deck.sp from the body lines, runs ngspice there and returns its log.
# Every run must end cleanly and print no error. The project's root is on the
# sourcepath, because the project's decks and includes name files from the root.
proc ::bench::simulate {folder title body} {
    global env
    variable root
    variable name
    variable dir
    variable cpu
    set path [file join $dir $folder]
    file delete -force $path
    file mkdir $path
    set deck [open [file join $path deck.sp] w]
    puts $deck "jarrah-loop $name bench: $title"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck $body
    puts $deck ".end"
    close $deck
    set init [open [file join $path .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    puts $init "set sourcepath = ( \$sourcepath $root )"
    close $init

    set here [pwd]
    cd $path
    set before [child_ticks]
    set failed [catch {exec ngspice -b deck.sp >& run.log} message]
    dict set cpu $folder [expr {([child_ticks] - $before) / 100.0}]
    cd $here
    set log [read_text [file join $path run.log]]
    if {$failed || [regexp -nocase -line {^\s*error.*$|source stepping failed|op failed|timestep too small|singular matrix|aborted} $log line]} {
        puts stderr [string range $log end-2000 end]
        fail "ngspice failed in $folder at $env(SIGNOFF_CORNER): [expr {$failed ? $message : $line}]"
    }
    return $log
}

# A project deck run as it stands, or with whole lines replaced: each old line of the
# pairs must stand in the deck exactly once
proc ::bench::project_deck {folder path {replacements {}}} {
    variable root
    set lines [split [string trim [read_text [file join $root $path]]] \n]
    set changes {}
    foreach {old new} $replacements {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            fail "$path holds the line '$old' [llength $found] times, not once"
        }
        lset lines [lindex $found 0] $new
        lappend changes "'[string trim $old]' as '[regsub -all {\s*\n\s*} [string trim $new] { / }]'"
    }
    set how [expr {$changes eq {} ? "as $path" : "$path with [join $changes {, }]"}]
    set body [join [lrange $lines 1 end] \n]
    set body [regsub -line {^\.end\s*$} $body {}]
    simulate $folder "[lindex $lines 0] ($how)" $body
}

proc ::bench::figure {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the log"
    }
    return $value
}

# Vinp and Vinn for an input that takes inputs(n) a quarter cycle into cycle n, ahead
# of the phase 1 that samples it
proc ::bench::input_sources {inputs} {
    variable tclk
    set previous [lindex $inputs 0]
    set points [list 0 $previous]
    set n 0
    foreach u $inputs {
        if {$u != $previous} {
            set t [expr {($n + 0.25) * $tclk}]
            lappend points [format %.4e $t] $previous [format %.4e [expr {$t + 1e-9}]] $u
            set previous $u
        }
        incr n
    }
    set pwl_p [join [lmap {t u} $points {list $t [expr {0.9 + $u / 2.0}]}]]
    set pwl_n [join [lmap {t u} $points {list $t [expr {0.9 - $u / 2.0}]}]]
    return "Vinp vinp_src 0 PWL($pwl_p)\nVinn vinn_src 0 PWL($pwl_n)"
}

# q and qb for decisions(n), as the comparator would set them
proc ::bench::decision_sources {decisions} {
    variable tclk
    variable vdd
    set high [lmap v $decisions {expr {$v > 0}}]
    set low [lmap v $decisions {expr {$v < 0}}]
    join [list \
        "Vq q_src 0 [trim::pwl [lindex $low 0] $high $tclk $trim::decision_delay $vdd]" "Rq q_src q 1k" \
        "Vqb qb_src 0 [trim::pwl [lindex $high 0] $low $tclk $trim::decision_delay $vdd]" "Rqb qb_src qb 1k"] \n
}

# The first integrator's curve: integrator1 through its input switches, with bench
# decisions that walk x1 over about +/-0.6 V while the input steps over +/-0.7 V and the
# code takes 16 and each bit changed from it in turn. x1's step in each phase 2 is fitted
# to the terms of curve::terms. Returns a dict with parameters (name to value and
# source), residual (V a cycle), cycles and the x1 range reached.
proc ::bench::first_integrator {design} {
    variable dir
    variable root
    variable vdd
    variable tclk
    variable vref_design
    variable curve_cycles
    variable curve_settle
    variable curve_limit
    dict with design {}

    set plan [curve::plan $a1_realised $vref_design [curve::codes $curve_cycles $curve_settle] $curve_limit]
    set inputs [dict get $plan inputs]
    set decisions [dict get $plan decisions]
    set codes [dict get $plan codes]
    set cycles [llength $inputs]
    set lines [list ".include [file join $root benches curve_circuit.inc]" \
        [input_sources $inputs] [decision_sources $decisions]]
    foreach bit {4 3 2 1 0} {
        set levels [lmap code $codes {expr {($code >> $bit) & 1}}]
        lappend lines "Vt$bit t${bit}_src 0 [trim::pwl [lindex $levels 0] $levels $tclk $trim::code_delay $vdd]" \
            "Rt$bit t${bit}_src trim$bit 1k"
    }
    set saved [lrange $trim::columns_needed 1 end]
    lappend lines ".options klu noinit" ".save [join $saved]" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 2n [format %.6e [expr {($cycles + 1) * $tclk}]]" \
        "wrdata curve.dat [join $saved]" ".endc"
    simulate curve "integrator1 through its input switches, bench decisions and codes" [join $lines \n]

    if {[catch {
        set readings [trim::readings [measure::read_columns [file join $dir curve curve.dat]] $vdd $tclk]
        set rows {}
        set targets {}
        set lowest 0.0
        set highest 0.0
        for {set n $curve_settle} {$n < $cycles} {incr n} {
            set reading [lindex $readings $n]
            dict with reading {}
            if {$decision != [lindex $decisions $n] || $code != [lindex $codes $n]} {
                error "cycle $n has decision $decision and code $code on the pins, not\
                    [lindex $decisions $n] and [lindex $codes $n]"
            }
            lappend rows [curve::row [lindex $inputs $n] $decision $reference $start $code]
            lappend targets [expr {$end - $start}]
            set lowest [expr {min($lowest, $start)}]
            set highest [expr {max($highest, $start)}]
        }
        set fit [curve::fit [curve::terms] $rows $targets {a1 b1 drift leak1 trim0 trim1 trim2 trim3 trim4}]
    } message]} {
        fail "curve: $message"
    }

    set count [llength $rows]
    set source [format "curve transient, %d cycles, x1 from %.2f to %.2f V, inputs -0.7 to 0.7 V, both DAC signs" \
        $count $lowest $highest]
    set a1 [dict get $fit a1 value]
    set parameters [dict create]
    foreach name [curve::terms] {
        dict with fit $name {}
        set fitted_text [format "full fit %.4g +/- %.2g" $fitted $error]
        switch -glob -- $name {
            leak1 {
                dict set parameters leak1 [list $value "$source, $fitted_text, always entered, as OTA1's finite gain makes it real"]
            }
            a1 - b1 {
                dict set parameters $name [list $value "$source, $fitted_text (design [format %.5f $a1_realised])"]
            }
            drift {
                dict set parameters v16 [list [expr {$value / $a1}] "$source, x1 drift over a1 at code 16, $fitted_text"]
            }
            trim* {
                set bit [string index $name end]
                set changed [llength [lsearch -all [lrange $codes $curve_settle end] [expr {16 ^ (1 << $bit)}]]]
                dict set parameters step$bit [list [expr {$value / $a1}] \
                    "$source, bit $bit changed from code 16 in $changed cycles, x1 drift $fitted_text, over a1"]
            }
            default {
                set text [expr {$entered ? "$fitted_text, resolved" : "$fitted_text, not resolved, so 0"}]
                dict set parameters $name [list $value "$source, $text"]
            }
        }
    }
    return [dict create parameters $parameters residual [dict get $fit residual] \
        cycles $count lowest $lowest highest $highest]
}

# The loop's parameters from block runs at this corner: the first integrator's curve,
# the OTA2 gain from its loop bench as it stands, then the second integrator and the
# comparator on a short transient of both integrators. Returns a dict with parameters
# (name to value and source), the fit residuals on x1 and x2 (V a cycle) and the clock
# to dout delays (s), each with |x2| as the comparator decided on it (V).
proc ::bench::loop_parameters {design} {
    variable root
    variable dir
    variable vdd
    variable tclk
    variable vref_design
    dict with design {}

    set curve [first_integrator $design]
    set parameters [dict get $curve parameters]

    # OTA2 gain
    set log [project_deck ota2_loop benches/ota2_loop.sp]
    set gain2_db [figure $log dc_gain_db]

    # Second integrator and comparator. The input takes a new level each cycle and the
    # bench decisions come from the ideal loop on that input, so that both states stay
    # in range while x1 and the decision vary independently.
    set levels {0.6 -0.3 0.0 0.45 -0.6 0.15 0.3}
    set settle 2
    set inputs [concat {0.0 0.0} $levels]
    set decisions {}
    set x1 0.0
    set x2 0.0
    foreach u $inputs {
        set v [expr {$x2 > 0.0 ? 1 : -1}]
        lappend decisions $v
        set x2 [expr {$x2 + $c1_realised * $x1 - $a2_realised * $v * $vref_design}]
        set x1 [expr {$x1 + $a1_realised * ($u - $v * $vref_design)}]
    }
    set cycles [llength $inputs]
    set saved {v(x1p) v(x1n) v(x2p) v(x2n) v(refp) v(refn) v(q) v(clk) v(dout)}
    set body [join [list \
        ".include [file join $root benches model_circuit.inc]" \
        [input_sources $inputs] [decision_sources $decisions] \
        ".options klu noinit" \
        ".save [join $saved]" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 2n [format %.6e [expr {($cycles + 1) * $tclk}]]" \
        "wrdata integrators.dat [join $saved]" ".endc"] \n]
    simulate integrators "both integrators and the comparator, bench decisions" $body

    if {[catch {
        set columns [measure::read_columns [file join $dir integrators integrators.dat]]
        set times [dict get $columns time]
        set rows {}
        set targets {}
        set lead $trim::x1_lead
        for {set n $settle} {$n < $cycles} {incr n} {
            set start [expr {($n + 1) * $tclk - $lead}]
            set end [expr {($n + 2) * $tclk - $lead}]
            foreach state {x1 x2} {
                foreach t [list $start $end] which {before after} {
                    set ${state}_$which [expr {[measure::sample $times [dict get $columns v(${state}p)] $t]
                        - [measure::sample $times [dict get $columns v(${state}n)] $t]}]
                }
            }
            set t [expr {($n + 1) * $tclk + $trim::pin_delay}]
            set v [measure::to_bit [measure::sample $times [dict get $columns v(q)] $t] $vdd]
            if {$v != [lindex $decisions $n]} {
                error "the decision of cycle $n is $v on the pins, not [lindex $decisions $n]"
            }
            set t [expr {($n + 1.5) * $tclk - $trim::reference_lead}]
            set reference [expr {[measure::sample $times [dict get $columns v(refp)] $t]
                - [measure::sample $times [dict get $columns v(refn)] $t]}]
            lappend rows [list $x1_before [expr {-$v * $reference}] 1.0]
            lappend targets [expr {$x2_after - $x2_before}]
            set last_reference $reference
        }
        lassign [curve::least_squares $rows $targets] fit2 errors2 residual2

        # dout changes, each with |x2| as the comparator decided on it
        set delays {}
        foreach change [measure::output_changes $columns $vdd $tclk $settle [expr {$cycles - $settle}]] {
            lassign $change n delay
            set t [expr {($n + 0.5) * $tclk}]
            set level [expr {abs([measure::sample $times [dict get $columns v(x2p)] $t]
                - [measure::sample $times [dict get $columns v(x2n)] $t])}]
            lappend delays [list $delay $level]
        }
        set delays [lsort -real -index 0 $delays]
    } message]} {
        fail $message
    }

    set source_fit "integrators transient, [llength $rows] cycles at inputs from -0.7 to 0.7 V, both DAC signs"
    foreach name {c1 a2} value [lrange $fit2 0 1] error [lrange $errors2 0 1] {
        dict set parameters $name [list $value [format "%s, fitted +/- %.2g (design %.5f)" \
            $source_fit $error [set ${name}_realised]]]
    }
    dict set parameters vref [list $last_reference "integrators transient, refp - refn at the end of phase 2"]
    dict set parameters leak2 [list [expr {double($cs2_units + $cd2_units) / $ci2_units / pow(10.0, $gain2_db / 20.0)}] \
        [format "ota2_loop dc gain %.1f dB, (Cs2 + Cd2) / Ci2 over the gain" $gain2_db]]
    # Clock to dout: the regeneration law where the fit resolves its slope, and the
    # median otherwise
    set middle [lindex $delays [expr {[llength $delays] / 2}] 0]
    if {[catch {measure::delay_law $delays} law]} {
        fail $law
    }
    lassign $law t0 tau t0_error tau_error
    set source_delay "integrators transient, [llength $delays] dout changes on the real x2 at |x2| from\
        [format %.3f [tcl::mathfunc::min {*}[lmap pair $delays {lindex $pair 1}]]] to\
        [format %.3f [tcl::mathfunc::max {*}[lmap pair $delays {lindex $pair 1}]]] V"
    set law_text [format "t0 + tau ln(1 V / |x2|) fitted with tau %.3f +/- %.3f ns" [expr {1e9 * $tau}] [expr {1e9 * $tau_error}]]
    if {abs($tau) > $curve::resolved * $tau_error} {
        dict set parameters clk_to_dout_ns [list [expr {1e9 * $t0}] "$source_delay, t0 of $law_text"]
        dict set parameters clk_to_dout_tau_ns [list [expr {1e9 * $tau}] "$source_delay, $law_text, resolved"]
    } else {
        dict set parameters clk_to_dout_ns [list [expr {1e9 * $middle}] "$source_delay, median"]
        dict set parameters clk_to_dout_tau_ns [list 0.0 "$source_delay, $law_text, not resolved, so 0"]
    }

    dict for {parameter entry} $parameters {
        if {![string is double -strict [lindex $entry 0]]} {
            fail "parameter $parameter is not a number: '[lindex $entry 0]'"
        }
    }
    return [dict create parameters $parameters residual1 [dict get $curve residual] \
        residual2 $residual2 delays $delays]
}

# The setting of every parameter, as the model takes it
proc ::bench::settings {parameters} {
    dict map {parameter entry} $parameters {format %.8g [lindex $entry 0]}
}

proc ::bench::cpu_notes {} {
    variable cpu
    dict for {folder seconds} $cpu {
        puts [format "note: ngspice %s took %.1f CPU s" $folder $seconds]
    }
}
