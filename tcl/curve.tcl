# First-integrator curve: the bench plan and the fit of x1's step per cycle

namespace eval ::curve {
    # input levels (differential V), taken in a stride that visits each once in 11 cycles
    variable levels {-0.7 -0.56 -0.42 -0.28 -0.14 0.0 0.14 0.28 0.42 0.56 0.7}
    variable stride 4
    # trim codes taken in turn, code 16 and each bit changed from it
    variable codes {16 17 18 20 24 0}
    # a term enters the model only beyond this many standard errors
    variable resolved 3.0
}

# Least squares by the normal equations: rows of regressors, one target each.
# Returns the coefficients, their standard errors and the rms residual.
proc ::curve::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set count [llength $rows]
    if {$count != [llength $targets]} {
        error "curve: $count rows against [llength $targets] targets"
    }
    if {$count < $size + 2} {
        error "curve: a fit of $size terms needs more than $count cycles"
    }
    set width [expr {2 * $size + 1}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $width} {incr j} {
            set m($i,$j) [expr {$j == $size + 1 + $i ? 1.0 : 0.0}]
        }
    }
    foreach row $rows target $targets {
        if {[llength $row] != $size} {
            error "curve: a row holds [llength $row] regressors, not $size"
        }
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set m($i,$size) [expr {$m($i,$size) + [lindex $row $i] * $target}]
        }
    }

    # Gauss-Jordan on the normal matrix, its right side and the identity. Each column
    # is scaled by its diagonal first, because x1^3 and the trim terms differ from the
    # constant by three decades.
    for {set i 0} {$i < $size} {incr i} {
        if {$m($i,$i) <= 0.0} {
            error "curve: the fit is singular: term [expr {$i + 1}] is zero in every cycle"
        }
        set scale($i) [expr {1.0 / sqrt($m($i,$i))}]
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set m($i,$j) [expr {$m($i,$j) * $scale($i) * $scale($j)}]
        }
        set m($i,$size) [expr {$m($i,$size) * $scale($i)}]
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i $k} {$i < $size} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {set pivot $i}
        }
        if {abs($m($pivot,$k)) < 1e-12} {
            error "curve: the fit is singular: the cycles do not separate its terms"
        }
        for {set j 0} {$j < $width} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        set divisor $m($k,$k)
        for {set j 0} {$j < $width} {incr j} {
            set m($k,$j) [expr {$m($k,$j) / $divisor}]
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
        lappend solution [expr {$m($i,$size) * $scale($i)}]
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
        set inverse [expr {$m($i,[expr {$size + 1 + $i}]) * $scale($i) * $scale($i)}]
        lappend errors [expr {sqrt($variance * $inverse)}]
    }
    return [list $solution $errors [expr {sqrt($sum / $count)}]]
}

# Fit of named terms. terms is a list of names, rows hold one value a term, and kept
# names the terms that always stay. The others enter one at a time, the best resolved
# first, while the best stands beyond the resolved limit in the fit with it. Terms
# enter rather than leave one at a time so that two terms that move together (x1 and
# x1^3 over the walk) cannot enter on the strength of cancelling each other. Returns a
# dict from each name to value (0 when left out), fitted value and standard error of
# the full fit, and whether it entered, plus residual (rms of the final fit).
proc ::curve::fit {terms rows targets kept} {
    variable resolved
    foreach name $kept {
        if {$name ni $terms} {
            error "curve: kept term $name is not among the terms"
        }
    }
    lassign [least_squares $rows $targets] full errors
    set active $kept
    set candidates [lmap name $terms {expr {$name in $kept ? [continue] : $name}}]
    while 1 {
        set best {}
        set best_ratio $resolved
        foreach candidate $candidates {
            lassign [reduced_fit $terms [list {*}$active $candidate] $rows $targets] values value_errors
            set value [lindex $values end]
            set error [lindex $value_errors end]
            set ratio [expr {$error > 0.0 ? abs($value) / $error : Inf}]
            if {$ratio > $best_ratio} {
                set best $candidate
                set best_ratio $ratio
            }
        }
        if {$best eq {}} break
        lappend active $best
        set candidates [lsearch -all -inline -not -exact $candidates $best]
    }
    lassign [reduced_fit $terms $active $rows $targets] values value_errors residual
    set result [dict create residual $residual]
    foreach name $terms fitted $full error $errors {
        set index [lsearch -exact $active $name]
        set value [expr {$index < 0 ? 0.0 : [lindex $values $index]}]
        dict set result $name [dict create value $value fitted $fitted error $error \
            entered [expr {$index >= 0}]]
    }
    return $result
}

# Least squares on the named subset of the terms, in the subset's order
proc ::curve::reduced_fit {terms subset rows targets} {
    set columns [lmap name $subset {lsearch -exact $terms $name}]
    least_squares [lmap row $rows {lmap column $columns {lindex $row $column}}] $targets
}

# Trim code of each of count cycles: code 16 for the settle cycles, then the codes in
# turn, so that every bit's change from code 16 meets many input and x1 levels
proc ::curve::codes {count settle} {
    variable codes
    set schedule {}
    for {set n 0} {$n < $count} {incr n} {
        lappend schedule [expr {$n < $settle ? 16 : [lindex $codes [expr {($n - $settle) % [llength $codes]}]]}]
    }
    return $schedule
}

# Bench plan of cycles: the input level and the decision of each cycle, and the x1
# that the ideal integrator would reach. The decisions take x1 up until the next step
# would pass limit, then down to -limit, so that x1 sweeps its range both ways and
# both decisions meet every level. schedule holds the trim code of each cycle.
proc ::curve::plan {a1 vref schedule limit} {
    variable levels
    variable stride
    foreach code $schedule {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "curve: '$code' is not a code of 0 .. 31"
        }
    }
    set inputs {}
    set decisions {}
    set states {}
    set x1 0.0
    set rising 1
    set count [llength $levels]
    for {set n 0} {$n < [llength $schedule]} {incr n} {
        set u [lindex $levels [expr {($stride * $n) % $count}]]
        set up [expr {$x1 + $a1 * ($u + $vref)}]
        set down [expr {$x1 + $a1 * ($u - $vref)}]
        if {$rising && $up > $limit} {
            set rising 0
        } elseif {!$rising && $down < -$limit} {
            set rising 1
        }
        lappend inputs $u
        lappend decisions [expr {$rising ? -1 : 1}]
        lappend states $x1
        set x1 [expr {$rising ? $up : $down}]
    }
    lappend states $x1
    return [dict create inputs $inputs codes $schedule decisions $decisions states $states]
}

# Terms of x1's step in one cycle, as the model takes them
proc ::curve::terms {} {
    return {a1 b1 drift leak1 curve_x2 curve_x3 curve_u2 curve_u3 curve_ux curve_vx
        trim0 trim1 trim2 trim3 trim4}
}

# One fit row: input u, decision v, reference, x1 before the step and the trim code.
# b1 multiplies -v ref and leak1 -x1, as the model writes them; trim b is the change
# of bit b from code 16.
proc ::curve::row {u v reference x1 code} {
    set row [list $u [expr {-$v * $reference}] 1.0 [expr {-$x1}] [expr {$x1 * $x1}] \
        [expr {$x1 * $x1 * $x1}] [expr {$u * $u}] [expr {$u * $u * $u}] [expr {$u * $x1}] \
        [expr {$v * $x1}]]
    foreach bit {0 1 2 3 4} {
        lappend row [expr {(($code >> $bit) & 1) - ((16 >> $bit) & 1)}]
    }
    return $row
}
