namespace eval netlist {
    namespace export read devices ports

    # kit device subcircuits, defined only in the skipped .lib sections
    # the HBTs are left out on purpose, so a deck that uses an HBT type the
    # caller did not ask for fails instead of going unreported
    variable primitives {
        sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos sg13_hv_svaricap
        rsil rppd rhigh rparasitic cap_cmim cap_rfcmim cparasitic
        dantenna dpantenna ddnwpsub dpwdnw isolbox schottky_nbl1 ntap1 ptap1
        diodevdd_2kv diodevdd_4kv diodevss_2kv diodevss_4kv nmoscl_2 nmoscl_4
    }
}

proc netlist::read {path} {
    set control 0
    Read $path 1 {} control
}

proc netlist::Read {path deck parents controlName} {
    upvar $controlName control
    set path [file normalize $path]
    if {$path in $parents} {
        error "netlist: $path includes itself"
    }
    if {[catch {open $path r} channel]} {
        error "netlist: cannot open $path"
    }
    set text [::read $channel]
    close $channel

    set lines {}
    set section ""
    set title 0
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        set where "$path line $number"

        # ngspice takes the first line of a deck as its title, but still
        # reads the file when that line is an include
        if {$deck && $number == 1 && ![regexp -nocase {^\.inc} $line]} {
            set title 1
            continue
        }

        # library sections
        if {$section ne ""} {
            if {[regexp -nocase {^\.endl(\s|$)} $line]} {
                set section ""
            }
            continue
        }

        if {[regexp -nocase {^\.control(\s|$)} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\.endc(\s|$)} $line]} {
            set control 0
        }
        set line [Strip $line $control]
        if {$line eq ""} {
            continue
        }

        if {[string index $line 0] eq "+"} {
            if {$title} {
                continue
            }
            if {![llength $lines]} {
                error "netlist: $where: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string trimleft [string range $line 1 end]]"
            continue
        }
        set title 0

        # a .lib with one argument opens a section, with two it calls one
        # from a model library, and neither is read
        if {[regexp -nocase {^\.lib\S*(.*)$} $line -> rest]} {
            set words [Words $rest]
            switch [llength $words] {
                0 {error "netlist: $where: .lib names no file or section"}
                1 {set section [lindex $words 0]}
            }
            continue
        }

        if {[regexp -nocase {^\.endl(\s|$)} $line]} {
            continue
        }

        if {[regexp -nocase {^\.inc\S*(.*)$} $line -> rest]} {
            set name [lindex [Words $rest] 0]
            if {$name eq ""} {
                error "netlist: $where: .include names no file"
            }
            set name [string trim $name {"'}]
            set included [file join [file dirname $path] $name]
            if {![file isfile $included] || ![file readable $included]} {
                error "netlist: $where: cannot open include file $name"
            }
            lappend lines {*}[Read $included 0 [linsert $parents end $path] control]
            continue
        }

        if {[regexp -nocase {^\.title(\s|$)} $line]} {
            continue
        }
        lappend lines $line
    }
    if {$section ne ""} {
        error "netlist: $path: .lib section $section has no .endl"
    }
    return $lines
}

# inline comments as ngspice strips them
# outside .control a $ starts a comment after a blank or a comma, inside
# it only before a blank, because it marks a variable there
proc netlist::Strip {line control} {
    if {[string index $line 0] eq "*"} {
        return ""
    }
    if {$control} {
        set pattern {;|//|\$ }
    } else {
        set pattern {;|//|(?:^|[ \t,])\$}
    }
    if {[regexp -indices $pattern $line match]} {
        set at [lindex $match 0]
        if {[string index $line $at] eq ","} {
            incr at
        }
        set line [string trimright [string range $line 0 [expr {$at - 1}]]]
    }
    return $line
}

proc netlist::Words {text} {
    regexp -all -inline {"[^"]*"|'[^']*'|\S+} $text
}

# words of a .subckt or X line before its parameters
proc netlist::Fields {line} {
    regsub -all {\s*=\s*} $line = line
    set fields {}
    foreach word [lrange [regexp -all -inline {\S+} [string tolower $line]] 1 end] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            break
        }
        lappend fields $word
    }
    return $fields
}

# ports of the top-level definition of a subcircuit, the first one as in ngspice
proc netlist::ports {lines name} {
    set name [string tolower $name]
    set depth 0
    set control 0
    foreach line $lines {
        set keyword [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$keyword eq ".control"} {
            set control 1
        } elseif {$keyword eq ".endc"} {
            set control 0
        }
        if {$control} {
            continue
        }
        if {$keyword eq ".subckt"} {
            set fields [Fields $line]
            if {$depth == 0 && [lindex $fields 0] eq $name} {
                return [lrange $fields 1 end]
            }
            incr depth
        } elseif {$keyword eq ".ends"} {
            incr depth -1
        }
    }
    error "netlist: no top-level subcircuit $name"
}

proc netlist::devices {lines models} {
    variable primitives
    set models [string tolower $models]
    set known [string tolower $primitives]

    # definitions nest, and each is seen only inside its parent
    set stack [list [dict create name "" ports {} definitions {} instances {}]]
    set globals {}
    set control 0
    foreach line $lines {
        set keyword [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$keyword eq ".control"} {
            set control 1
        } elseif {$keyword eq ".endc"} {
            set control 0
        }
        if {$control} {
            continue
        }

        if {$keyword eq ".subckt"} {
            set fields [Fields $line]
            if {![llength $fields]} {
                error "netlist: .subckt without a name: $line"
            }
            lappend stack [dict create name [lindex $fields 0] \
                ports [lrange $fields 1 end] definitions {} instances {}]
        } elseif {$keyword eq ".ends"} {
            if {[llength $stack] < 2} {
                error "netlist: .ends without .subckt: $line"
            }
            set definition [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set name [dict get $definition name]

            # ngspice keeps the first of two definitions with one name
            set parent [lindex $stack end]
            if {![dict exists $parent definitions $name]} {
                dict set parent definitions $name $definition
                lset stack end $parent
            }
        } elseif {$keyword eq ".global"} {
            lappend globals {*}[Fields $line]
        } elseif {[string index $keyword 0] eq "x"} {
            set parent [lindex $stack end]
            dict lappend parent instances [list $keyword [Fields $line]]
            lset stack end $parent
        }
    }
    if {[llength $stack] > 1} {
        error "netlist: .subckt [dict get [lindex $stack end] name] has no .ends"
    }

    set found {}
    set top [lindex $stack 0]
    Expand $top [list [dict get $top definitions]] "" {} $globals $models $known {} found
    return $found
}

proc netlist::Expand {scope chain prefix map globals models known above foundName} {
    upvar $foundName found
    foreach instance [dict get $scope instances] {
        lassign $instance name fields
        set path $prefix$name
        if {![llength $fields]} {
            error "netlist: $path names no subcircuit"
        }
        set model [lindex $fields end]
        set nodes {}
        foreach node [lrange $fields 0 end-1] {
            lappend nodes [Node $node $prefix $map $globals]
        }
        if {$model in $models} {
            lappend found [list $path $nodes]
            continue
        }

        set definition ""
        foreach definitions $chain {
            if {[dict exists $definitions $model]} {
                set definition [dict get $definitions $model]
                break
            }
        }
        if {$definition eq ""} {
            if {$model in $known} {
                continue
            }
            error "netlist: $path uses unknown subcircuit $model (not defined\
                in the deck, not a kit device, not among the models: $models)"
        }
        if {$model in $above} {
            error "netlist: $path: subcircuit $model contains itself"
        }

        set ports [dict get $definition ports]
        if {[llength $ports] != [llength $nodes]} {
            error "netlist: $path has [llength $nodes] nodes, but subcircuit\
                $model has [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports node $nodes {
            dict set inner $port $node
        }
        Expand $definition [linsert $chain 0 [dict get $definition definitions]] \
            $path. $inner $globals $models $known [linsert $above end $model] found
    }
}

# ngspice keeps 0, gnd and global nodes, and prefixes the rest with the instance
proc netlist::Node {node prefix map globals} {
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    if {$node in $globals} {
        return $node
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $prefix$node
}
