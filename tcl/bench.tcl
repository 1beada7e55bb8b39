# ngspice runs and block fits shared by the command benches
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval ::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable name bench
    variable dir {}
    variable vdd {}
    variable corner {}
    variable tclk 195.3125e-9
    variable vref_design 0.9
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

# A project deck run as it stands
proc ::bench::project_deck {folder path} {
    variable root
    set lines [split [string trim [read_text [file join $root $path]]] \n]
    set body [join [lrange $lines 1 end] \n]
    set body [regsub -line {^\.end\s*$} $body {}]
    simulate $folder "[lindex $lines 0] (as $path)" $body
}

proc ::bench::figure {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the log"
    }
    return $value
}

# Least squares by the normal equations: rows of regressors, one target each.
# Returns the coefficients, their standard errors and the rms residual.
proc ::bench::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set count [llength $rows]
    if {$count < $size + 2} {
        fail "a fit of $size terms needs more than $count cycles"
    }
    set width [expr {2 * $size + 1}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $width} {incr j} {
            set m($i,$j) [expr {$j == $size + 1 + $i ? 1.0 : 0.0}]
        }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set m($i,$size) [expr {$m($i,$size) + [lindex $row $i] * $target}]
        }
    }

    # Gauss-Jordan on the normal matrix, its right side and the identity
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i $k} {$i < $size} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {set pivot $i}
        }
        if {abs($m($pivot,$k)) < 1e-18} {
            fail "the fit is singular: the cycles do not separate its terms"
        }
        for {set j 0} {$j < $width} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        set scale $m($k,$k)
        for {set j 0} {$j < $width} {incr j} {
            set m($k,$j) [expr {$m($k,$j) / $scale}]
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} continue
            set factor $m($i,$k)
            for {set j 0} {$j < $width} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution $m($i,$size)
    }
    set sum 0.0
    foreach row $rows target $targets {
        set fitted 0.0
        foreach x $row c $solution {set fitted [expr {$fitted + $x * $c}]}
        set sum [expr {$sum + ($target - $fitted) ** 2}]
    }
    set variance [expr {$sum / ($count - $size)}]
    set errors {}
    for {set i 0} {$i < $size} {incr i} {
        lappend errors [expr {sqrt($variance * $m($i,[expr {$size + 1 + $i}]))}]
    }
    return [list $solution $errors [expr {sqrt($sum / $count)}]]
}

# The loop's parameters from block runs at this corner: the OTA gains from the loop
# benches as they stand, then both integrators and the comparator on one transient.
# Returns a dict with parameters (name to value and source), the fit residuals on
# x1 and x2 (V a cycle) and the clock to dout delays (s).
proc ::bench::loop_parameters {design} {
    variable root
    variable dir
    variable vdd
    variable tclk
    variable vref_design
    dict with design {}
    set parameters [dict create]

    # OTA gains
    set log [project_deck ota1_loop benches/ota1_loop.sp]
    set gain1_db [figure $log dc_gain_db]
    set log [project_deck ota2_loop benches/ota2_loop.sp]
    set gain2_db [figure $log dc_gain_db]

    # Integrators and comparator on one transient. The input takes a new level each
    # cycle and the bench decisions come from the ideal loop on that input, so that both
    # states stay in range while the input, the decision and x1 vary independently.
    set levels {0.6 -0.3 0.0 0.45 -0.6 0.15 0.3 -0.45 0.7 -0.15 -0.7 0.45 0.0 -0.3 0.6 0.15
        -0.6 0.3 -0.45 0.7 -0.15 0.0 0.45 -0.7}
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

    set high [lmap v $decisions {expr {$v > 0}}]
    set low [lmap v $decisions {expr {$v < 0}}]
    set points {}
    set previous [lindex $inputs 0]
    lappend points 0 $previous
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
    set saved {v(x1p) v(x1n) v(x2p) v(x2n) v(refp) v(refn) v(q) v(clk) v(dout)}
    set body [join [list \
        ".include [file join $root benches model_circuit.inc]" \
        "Vinp vinp_src 0 PWL($pwl_p)" \
        "Vinn vinn_src 0 PWL($pwl_n)" \
        "Vq q_src 0 [trim::pwl [lindex $low 0] $high $tclk $trim::decision_delay $vdd]" "Rq q_src q 1k" \
        "Vqb qb_src 0 [trim::pwl [lindex $high 0] $low $tclk $trim::decision_delay $vdd]" "Rqb qb_src qb 1k" \
        ".options klu noinit" \
        ".save [join $saved]" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 2n [format %.6e [expr {($cycles + 1) * $tclk}]]" \
        "wrdata integrators.dat [join $saved]" ".endc"] \n]
    simulate integrators "both integrators and the comparator, bench decisions" $body

    if {[catch {
        set columns [measure::read_columns [file join $dir integrators integrators.dat]]
        set times [dict get $columns time]
        set rows1 {}
        set targets1 {}
        set rows2 {}
        set targets2 {}
        set lead $trim::x1_lead
        for {set n $settle} {$n < $cycles - 1} {incr n} {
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
            set u [lindex $inputs $n]
            lappend rows1 [list $u [expr {-$v * $reference}] [expr {$u * $u * $u}] 1.0]
            lappend targets1 [expr {$x1_after - $x1_before}]
            lappend rows2 [list $x1_before [expr {-$v * $reference}] 1.0]
            lappend targets2 [expr {$x2_after - $x2_before}]
            set last_reference $reference
        }
        set delays [lsort -real [measure::clock_to_output $columns $vdd $tclk $settle [expr {$cycles - $settle - 1}]]]
    } message]} {
        fail $message
    }

    # First integrator: x1 moves by a1 u + curve_u3 u^3 - b1 v ref + a1 v16 in phase 2.
    # Leakage is taken from the OTA gain, because it moves x1 by well under the 5 uV a
    # cycle that the transient resolves. The cubic term enters the model only when the
    # fit resolves it to three standard errors, because an unresolved term would add
    # distortion of the fit's own noise to the SNDR.
    lassign [least_squares $rows1 $targets1] fit1 errors1 residual1
    lassign $fit1 a1 b1 cubic drift1
    set cubic_error [lindex $errors1 2]
    set curve_u3 [expr {abs($cubic) > 3.0 * $cubic_error ? $cubic : 0.0}]
    lassign [least_squares $rows2 $targets2] fit2 errors2 residual2
    lassign $fit2 c1 a2 drift2
    set cycles_fitted [llength $rows1]
    set source_fit "integrators transient, $cycles_fitted cycles at inputs from -0.7 to 0.7 V, both DAC signs"
    dict set parameters a1 [list $a1 "$source_fit, input charge (design [format %.5f $a1_realised])"]
    dict set parameters b1 [list $b1 "$source_fit, DAC charge (design [format %.5f $a1_realised])"]
    dict set parameters curve_u3 [list $curve_u3 [format "%s, cubic term of the input charge, fitted %.3g +/- %.2g%s" \
        $source_fit $cubic $cubic_error [expr {$curve_u3 == 0.0 ? ", not resolved, so 0" : ""}]]]
    dict set parameters c1 [list $c1 "$source_fit (design [format %.5f $c1_realised])"]
    dict set parameters a2 [list $a2 "$source_fit (design [format %.5f $a2_realised])"]
    dict set parameters v16 [list [expr {$drift1 / $a1}] "$source_fit, x1 drift over a1 at code 16"]
    dict set parameters vref [list $last_reference "integrators transient, refp - refn at the end of phase 2"]

    set gain1 [expr {pow(10.0, $gain1_db / 20.0)}]
    set gain2 [expr {pow(10.0, $gain2_db / 20.0)}]
    dict set parameters leak1 [list [expr {($cs1_units + 31.0 * $cu_fF / $unit_fF) / $ci1_units / $gain1}] \
        "ota1_loop dc gain [format %.1f $gain1_db] dB, (Cs1 + Ctrim) / Ci1 over the gain"]
    dict set parameters leak2 [list [expr {double($cs2_units + $cd2_units) / $ci2_units / $gain2}] \
        "ota2_loop dc gain [format %.1f $gain2_db] dB, (Cs2 + Cd2) / Ci2 over the gain"]
    set middle [lindex $delays [expr {[llength $delays] / 2}]]
    dict set parameters clk_to_dout_ns [list [expr {1e9 * $middle}] \
        "integrators transient, median of [llength $delays] dout changes on the real x2"]

    dict for {parameter entry} $parameters {
        if {![string is double -strict [lindex $entry 0]]} {
            fail "parameter $parameter is not a number: '[lindex $entry 0]'"
        }
    }
    return [dict create parameters $parameters residual1 $residual1 residual2 $residual2 delays $delays]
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
