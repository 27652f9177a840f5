namespace eval wiring {
    namespace export resistors between terminations
}

# wire resistors of a flat extracted subcircuit, as {node node ohms}
proc wiring::resistors {lines} {
    set found {}
    foreach line $lines {
        if {![regexp -nocase {^r\S*\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "wiring: resistor line '$line' is not NAME NODE NODE VALUE"
        }
        lassign $words name first second value
        if {![string is double -strict $value] || $value <= 0} {
            error "wiring: resistor $name has the value '$value', not a positive number of ohms"
        }
        lappend found [list $first $second $value]
    }
    return $found
}

# resistance between two nodes through the resistors alone, by nodal analysis
proc wiring::between {resistors from to} {
    if {$from eq $to} {
        error "wiring: both ends are $from"
    }

    # the nodes that reach the first end
    set neighbours [dict create]
    foreach resistor $resistors {
        lassign $resistor a b ohms
        dict lappend neighbours $a [list $b $ohms]
        dict lappend neighbours $b [list $a $ohms]
    }
    foreach node [list $from $to] {
        if {![dict exists $neighbours $node]} {
            error "wiring: no resistor reaches $node"
        }
    }
    set index [dict create $from 0]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach pair [dict get $neighbours $node] {
            set next [lindex $pair 0]
            if {![dict exists $index $next]} {
                dict set index $next [dict size $index]
                lappend queue $next
            }
        }
    }
    if {![dict exists $index $to]} {
        error "wiring: no path of resistors joins $from and $to"
    }

    # conductance matrix with the far end grounded, one ampere into the near end
    set size [dict size $index]
    set ground [dict get $index $to]
    set row [lrepeat $size 0.0]
    set matrix [lrepeat $size $row]
    dict for {node i} $index {
        foreach pair [dict get $neighbours $node] {
            lassign $pair next ohms
            set j [dict get $index $next]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + 1.0 / $ohms}]
            lset matrix $i $j [expr {[lindex $matrix $i $j] - 1.0 / $ohms}]
        }
    }
    set current [lrepeat $size 0.0]
    lset current 0 1.0
    for {set j 0} {$j < $size} {incr j} {
        lset matrix $ground $j 0.0
    }
    lset matrix $ground $ground 1.0
    lset current $ground 0.0

    if {[catch {fit::Solve $matrix $current} voltage]} {
        error "wiring: the network between $from and $to is singular"
    }
    return [lindex $voltage 0]
}

# each rppd between an emitter net and a port, as {port emitter_node inner_node outer_node}
# pieces of one net are named NET or NET__SUFFIX, and the emitter node is the one that the
# npn13G2 instances' emitters share
proc wiring::terminations {lines ports} {
    set emitters {}
    set resistors {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $words *=*]
        set model [string tolower [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]]
        if {[regexp -nocase {^x} $line] && [string match npn13g2* $model]} {
            lappend emitters [lindex $words 3]
        } elseif {[regexp -nocase {^x} $line] && $model eq "rppd"} {
            lappend resistors [lrange $words 1 2]
        }
    }
    set found {}
    foreach port $ports {
        set matches {}
        foreach pair $resistors {
            foreach outer $pair inner [lreverse $pair] {
                if {$outer ne $port && ![string match ${port}__* $outer]} {
                    continue
                }
                set net [lindex [split [string map {__ \x1f} $inner] \x1f] 0]
                if {$net in $emitters} {
                    lappend matches [list $port $net $inner $outer]
                }
            }
        }
        if {[llength $matches] != 1} {
            error "wiring: [llength $matches] rppd join an emitter net to $port, not one"
        }
        lappend found [lindex $matches 0]
    }
    return $found
}
