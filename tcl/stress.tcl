# Terminal voltages of every MOSFET of a run, from its netlist and its ngspice record

namespace eval ::stress {
    # quantities kept for each device, in print order
    variable quantities {vds vgs vgd vbs_max vbs_min}
}

# Logical lines of a SPICE file and the files it includes, as file, line number and
# text triples in lower case, with continuations joined and comments removed. The first
# line of the top file is its title. An include is looked up beside the file that names
# it and then in each of roots. One under a folder of skip (the kit's model files) is
# left unread, and one that cannot be found is an error.
proc ::stress::read_lines {path roots skip {top 1}} {
    if {![file readable $path]} {
        error "stress: cannot read $path"
    }
    set channel [open $path r]
    set physical [split [read $channel] "\n"]
    close $channel

    # join continuations
    set joined {}
    set number 0
    foreach text $physical {
        incr number
        if {$top && $number == 1} continue
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "*"} continue
        regsub {(^|\s)(\$|;|//).*$} $text {} text
        set text [string trim $text]
        if {$text eq ""} continue
        if {[string index $text 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "stress: $path line $number continues nothing"
            }
            lset joined end 2 "[lindex $joined end 2] [string range $text 1 end]"
            continue
        }
        lappend joined [list $path $number $text]
    }

    # control blocks, the end card and includes
    set lines {}
    set control 0
    foreach entry $joined {
        lassign $entry file number text
        set card [string tolower [lindex [split $text] 0]]
        if {$control} {
            if {$card eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -- $card {
            .control {
                set control 1
            }
            .end {
                break
            }
            .lib {
                error "stress: $file line $number: .lib is not read, so its devices would be missed"
            }
            .include - .inc {
                set name [string trim [string range $text [string length $card] end] " \"'"]
                set found [find_include $name [file dirname $file] $roots]
                if {$found eq ""} {
                    error "stress: $file line $number: cannot find the include $name"
                }
                if {![under_any $found $skip]} {
                    lappend lines {*}[read_lines $found $roots $skip 0]
                }
            }
            default {
                lappend lines [list $file $number [string tolower $text]]
            }
        }
    }
    if {$control} {
        error "stress: $path has a .control block with no .endc"
    }
    return $lines
}

proc ::stress::find_include {name here roots} {
    if {[file pathtype $name] eq "absolute"} {
        return [expr {[file readable $name] ? [file normalize $name] : ""}]
    }
    foreach directory [list $here {*}$roots] {
        set candidate [file join $directory $name]
        if {[file readable $candidate]} {
            return [file normalize $candidate]
        }
    }
    return ""
}

proc ::stress::under_any {path directories} {
    foreach directory $directories {
        set directory [file normalize $directory]
        if {[string first "$directory/" $path] == 0} {
            return 1
        }
    }
    return 0
}

# Words of an element line, with "name = value" written as one word and a braced
# expression kept whole
proc ::stress::words {text} {
    regsub -all {\s*=\s*} $text {=} text
    set words {}
    set current ""
    set depth 0
    foreach character [split $text ""] {
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
        }
        if {$depth == 0 && [string is space $character]} {
            if {$current ne ""} {
                lappend words $current
                set current ""
            }
        } else {
            append current $character
        }
    }
    if {$current ne ""} {
        lappend words $current
    }
    return $words
}

# Every MOSFET of the flattened netlist as a list of name, kind, polarity and the
# nodes d, g, s and b, with nodes named as ngspice names them (xdut.xint1.top). A MOSFET
# is an instance of the kit's sky130_fd_pr__*fet* subcircuits; other kit devices
# (resistors, capacitors) are passed over, and an instance of any other subcircuit that
# the netlist does not define is an error.
proc ::stress::devices {lines} {
    set subcircuits {}
    set top {}
    set globals {0}
    set current ""
    foreach entry $lines {
        lassign $entry file number text
        set words [words $text]
        set card [lindex $words 0]
        switch -glob -- $card {
            .subckt {
                if {$current ne ""} {
                    error "stress: $file line $number: a .subckt inside .subckt $current is not read"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string first "=" $word] >= 0} break
                    lappend ports $word
                }
                set body {}
            }
            .ends {
                if {$current eq ""} {
                    error "stress: $file line $number: .ends with no .subckt"
                }
                # ngspice keeps the first of two definitions and ignores the second
                if {![dict exists $subcircuits $current]} {
                    dict set subcircuits $current [list $ports $body]
                }
                set current ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            .* {
            }
            default {
                if {$current ne ""} {
                    lappend body [list $file $number $words]
                } else {
                    lappend top [list $file $number $words]
                }
            }
        }
    }
    if {$current ne ""} {
        error "stress: .subckt $current has no .ends"
    }

    set found {}
    expand $top "" {} $subcircuits $globals found 0
    if {[llength $found] == 0} {
        error "stress: the netlist holds no MOSFET"
    }
    return $found
}

proc ::stress::expand {elements prefix map subcircuits globals found_name depth} {
    upvar 1 $found_name found
    if {$depth > 30} {
        error "stress: subcircuits nested deeper than 30 levels at $prefix"
    }
    foreach element $elements {
        lassign $element file number words
        set name [lindex $words 0]
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set letter [string index $name 0]
        if {$letter eq "m"} {
            error "stress: $file line $number: the MOSFET $name is not an instance of the kit's\
                subcircuits, so its kind is unknown"
        }
        if {$letter ne "x"} continue

        # the subcircuit is the last word that sets no parameter
        set position [expr {[llength $words] - 1}]
        while {$position > 0 && [string first "=" [lindex $words $position]] >= 0} {
            incr position -1
        }
        if {$position < 2} {
            error "stress: $file line $number: cannot read the instance '[join $words]'"
        }
        set subcircuit [lindex $words $position]
        set nodes {}
        foreach node [lrange $words 1 [expr {$position - 1}]] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$node in $globals || $prefix eq ""} {
                lappend nodes $node
            } else {
                lappend nodes "$prefix.$node"
            }
        }

        if {[dict exists $subcircuits $subcircuit]} {
            lassign [dict get $subcircuits $subcircuit] ports body
            if {[llength $ports] != [llength $nodes]} {
                error "stress: $file line $number: $name gives [llength $nodes] nodes to\
                    $subcircuit, which has [llength $ports]"
            }
            set inner {}
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            expand $body $path $inner $subcircuits $globals found [expr {$depth + 1}]
        } elseif {[regexp {^sky130_fd_pr__(\S*fet\S*)$} $subcircuit -> kind]} {
            if {[llength $nodes] != 4} {
                error "stress: $file line $number: the MOSFET $name has [llength $nodes] nodes, not 4"
            }
            if {[string match *nfet* $kind]} {
                set polarity n
            } elseif {[string match *pfet* $kind]} {
                set polarity p
            } else {
                error "stress: $file line $number: the kind $kind is neither nfet nor pfet"
            }
            lappend found [list $path $kind $polarity {*}$nodes]
        } elseif {![string match sky130_fd_pr__* $subcircuit]} {
            error "stress: $file line $number: $name calls $subcircuit, which the netlist does not define"
        }
    }
}

# An ngspice ascii rawfile of a real analysis. Returns a dict with names (every
# variable, as written), times, and vectors, a dict from node name to its values for
# the voltages listed in nodes. Every value must be a number, and the record must hold
# exactly the points that its header gives.
proc ::stress::read_raw {path nodes} {
    if {![file readable $path]} {
        error "stress: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set at [string first "\nValues:\n" $text]
    if {$at < 0} {
        error "stress: $path has no Values section (a binary or empty record?)"
    }
    set header [split [string range $text 0 $at] "\n"]
    set values [string range $text [expr {$at + 9}] end]
    unset text

    foreach key {{No. Variables} {No. Points} Flags} {
        set line [lsearch -inline -glob $header "$key:*"]
        if {$line eq ""} {
            error "stress: $path has no '$key' line"
        }
        set field($key) [string trim [string range $line [string length "$key:"] end]]
    }
    if {$field(Flags) ne "real"} {
        error "stress: $path holds '$field(Flags)' values, not real ones"
    }
    set count $field(No. Variables)
    set points $field(No. Points)
    if {![string is integer -strict $count] || $count < 2
            || ![string is integer -strict $points] || $points < 1} {
        error "stress: $path gives $count variables and $points points"
    }

    set first [lsearch -exact $header Variables:]
    if {$first < 0} {
        error "stress: $path has no Variables line"
    }
    set names {}
    foreach line [lrange $header [expr {$first + 1}] [expr {$first + $count}]] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]
                || $index != [llength $names]} {
            error "stress: $path: cannot read the variable line '$line'"
        }
        lappend names $name
        lappend types $type
    }
    if {[llength $names] != $count || [lindex $names 0] ne "time"} {
        error "stress: $path lists [llength $names] of $count variables, or its first is not time"
    }

    # every point is its index and count values; a letter anywhere is a garbled value
    if {[regexp -indices {[^-+.0-9eE \t\n]} $values where]} {
        set line [expr {[regexp -all "\n" [string range $values 0 [lindex $where 0]]] + [llength $header] + 1}]
        error "stress: $path line $line is not a number"
    }
    set stride [expr {$count + 1}]
    if {[llength $values] != $points * $stride} {
        error "stress: $path holds [llength $values] values where $points points of $count variables\
            need [expr {$points * $stride}]"
    }
    for {set point 0} {$point < $points} {incr point} {
        set start [expr {$point * $stride}]
        if {[lindex $values $start] ne $point} {
            error "stress: $path: point $point is numbered '[lindex $values $start]'"
        }
        # max converts every value of the point and fails on one that is no number
        if {[catch {tcl::mathfunc::max {*}[lrange $values [expr {$start + 1}] [expr {$start + $count}]]} message]} {
            error "stress: $path point $point: $message"
        }
    }

    set vectors {}
    foreach node $nodes {
        set index [lsearch -exact $names "v($node)"]
        if {$index < 0 || [lindex $types $index] ne "voltage"} {
            error "stress: $path has no voltage of node $node"
        }
        set column [expr {$index + 1}]
        dict set vectors $node [lmap point [range $points] {lindex $values [expr {$point * $stride + $column}]}]
    }
    set times [lmap point [range $points] {lindex $values [expr {$point * $stride + 1}]}]
    for {set point 1} {$point < $points} {incr point} {
        if {[lindex $times $point] <= [lindex $times $point-1]} {
            error "stress: $path: time does not rise at point $point"
        }
    }
    return [dict create names $names times $times vectors $vectors]
}

proc ::stress::range {count} {
    set numbers {}
    for {set i 0} {$i < $count} {incr i} {
        lappend numbers $i
    }
    return $numbers
}

# MOSFETs that ngspice simulated, from the body nodes that the kit's models add
# (m.xdut.xint1.xm0.msky130_fd_pr__pfet_01v8_lvt#body), that are missing from devices
proc ::stress::unlisted {names devices} {
    set listed {}
    foreach device $devices {
        dict set listed [lindex $device 0] 1
    }
    set missing {}
    foreach name $names {
        if {[regexp {^v\(m\.(.+)\.msky130_fd_pr__\S+#body\)$} $name -> path]
                && ![dict exists $listed $path]} {
            lappend missing $path
        }
    }
    return $missing
}

# Worst |Vds|, |Vgs|, |Vgd|, and the highest and lowest Vbs of one device over the
# record, each as a value and the time. The source is the lower channel terminal of an
# NMOS and the higher of a PMOS at each instant, and the body is the fourth terminal.
proc ::stress::extremes {polarity times drain gate source body} {
    set count [llength $times]
    foreach vector [list $drain $gate $source $body] {
        if {[llength $vector] != $count || $count == 0} {
            error "stress: a device's vectors hold [llength $vector] values for $count times"
        }
    }
    set vds 0.0; set vgs 0.0; set vgd 0.0
    set tds [lindex $times 0]; set tgs $tds; set tgd $tds; set thigh $tds; set tlow $tds
    set high -Inf; set low Inf
    set pmos [expr {$polarity eq "p"}]
    foreach t $times one $drain g $gate other $source bulk $body {
        if {$one > $other} {
            set upper $one; set lower $other
        } else {
            set upper $other; set lower $one
        }
        if {$pmos} {
            set s $upper; set d $lower
        } else {
            set s $lower; set d $upper
        }
        if {$upper - $lower > $vds} {
            set vds [expr {$upper - $lower}]; set tds $t
        }
        if {abs($g - $s) > $vgs} {
            set vgs [expr {abs($g - $s)}]; set tgs $t
        }
        if {abs($g - $d) > $vgd} {
            set vgd [expr {abs($g - $d)}]; set tgd $t
        }
        set vbs [expr {$bulk - $s}]
        if {$vbs > $high} {
            set high $vbs; set thigh $t
        }
        if {$vbs < $low} {
            set low $vbs; set tlow $t
        }
    }
    return [dict create vds [list $vds $tds] vgs [list $vgs $tgs] vgd [list $vgd $tgd] \
        vbs_max [list $high $thigh] vbs_min [list $low $tlow]]
}

# Worst of each quantity for each device kind, as a dict from kind to a dict from
# quantity to value, device and time. The greatest value is the worst, except for
# vbs_min, where it is the least. Devices with the same kind and nodes are computed once.
proc ::stress::worst {devices times vectors} {
    variable quantities
    set zero [lrepeat [llength $times] 0.0]
    set cache {}
    set result {}
    foreach device $devices {
        lassign $device name kind polarity d g s b
        set key [list $kind [lsort [list $d $s]] $g $b]
        if {![dict exists $cache $key]} {
            set vectors_of {}
            foreach node [list $d $g $s $b] {
                if {$node eq "0"} {
                    lappend vectors_of $zero
                } elseif {[dict exists $vectors $node]} {
                    lappend vectors_of [dict get $vectors $node]
                } else {
                    error "stress: no vector for node $node of $name"
                }
            }
            dict set cache $key [extremes $polarity $times {*}$vectors_of]
        }
        set found [dict get $cache $key]
        foreach quantity $quantities {
            lassign [dict get $found $quantity] value t
            if {[dict exists $result $kind $quantity]} {
                set held [lindex [dict get $result $kind $quantity] 0]
                if {$quantity eq "vbs_min" ? $value >= $held : $value <= $held} continue
            }
            dict set result $kind $quantity [list $value $name $t]
        }
    }
    return $result
}

# Worst over the kinds of one polarity: the greatest of |Vds|, |Vgs| and |Vgd|, the
# highest and the lowest Vbs, each as value, quantity, kind, device and time
proc ::stress::polarity_worst {result devices polarity} {
    variable quantities
    set kinds {}
    foreach device $devices {
        if {[lindex $device 2] eq $polarity && [lindex $device 1] ni $kinds} {
            lappend kinds [lindex $device 1]
        }
    }
    if {[llength $kinds] == 0} {
        error "stress: no device of polarity $polarity"
    }
    set worst {}
    foreach kind $kinds {
        foreach quantity $quantities {
            lassign [dict get $result $kind $quantity] value name t
            set group [expr {$quantity in {vds vgs vgd} ? "terminal" : $quantity}]
            if {[dict exists $worst $group]} {
                set held [lindex [dict get $worst $group] 0]
                if {$group eq "vbs_min" ? $value >= $held : $value <= $held} continue
            }
            dict set worst $group [list $value $quantity $kind $name $t]
        }
    }
    return $worst
}
