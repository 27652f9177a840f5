package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
set caseDirectory [file join $testDirectory cases]
lappend auto_path [file join [file dirname $testDirectory] meas]
package require neebal::meas 1.0

# scratch files go under the system temporary folder, never the repository
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporaryRoot $env(TMPDIR)
} else {
    set temporaryRoot /tmp
}
set scratch [file join $temporaryRoot neebal-netlist-[pid]-[clock clicks]]
file mkdir $scratch
configure -tmpdir $scratch

# helpers
proc writeFile {name content} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $content
    close $channel
    return $path
}

proc readFile {path} {
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

proc devicesOf {deck {models npnwrap}} {
    netlist::devices [netlist::read $deck] $models
}

set caseDeck [file join $caseDirectory netlist_top.sp]
set caseDevices {
    {x1.xstage.xleft.xq {x1.mid in 0}}
    {x1.xstage.xright.xq {x1.xstage.c2 in 0}}
    {x1.xbuf.xq {vcc x1.mid out}}
    {x1.xbuf.xsink.xq {out vbias x1.xbuf.xsink.e}}
    {xq0 {vcc in top_e}}
}

# known answer
test netlist-1.1 {every device of the case deck with its nodes} -body {
    devicesOf $caseDeck
} -result [list {*}$caseDevices]

test netlist-1.2 {models compare without case} -body {
    expr {[devicesOf $caseDeck NPNWrap] eq [devicesOf $caseDeck]}
} -result 1

test netlist-1.3 {logical lines join continuations and drop comments, title, .lib and .include} -body {
    set lines [netlist::read $caseDeck]
    list [lindex $lines 0] [llength $lines] \
        [lsearch -inline -glob $lines X1*] [lsearch -inline -glob $lines xbuf*] \
        [lsearch -inline -glob $lines xq0*] [lsearch -inline -glob $lines Xq*] \
        [lsearch -all -inline -regexp $lines {^[*]|^\.(lib|inc|endl)|^netlist}]
} -result {{.SUBCKT amp IN OUT VCC VSS params: gain=1 load=1k} 34 {X1 in out VCC GND amp params: gain=2 load = { 1k + 1k }} {xbuf mid OUT VCC VSS buffer} {xq0 VCC In top_e NPNWRAP} {Xq vcc in out npnwrap} {}}

test netlist-1.4 {another model list picks other devices} -body {
    lmap device [devicesOf $caseDeck {npnwrap amp}] {lindex $device 0}
} -result {x1 xq0}

# ngspice names the same nodes
proc ngspiceNodes {deck} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }

    # run in the scratch folder, so no .spiceinit from elsewhere is read
    set here [pwd]
    cd $::scratch
    try {
        set output [exec {*}$ngspice -b $deck 2>@1]
    } on error message {
        error "ngspice failed: $message"
    } finally {
        cd $here
    }
    set nodes {}
    foreach {-> name} [regexp -all -inline -line {^(\S+) = \S+$} $output] {
        if {![string match *#branch $name]} {
            lappend nodes $name
        }
    }
    return $nodes
}

test netlist-2.1 {the case deck's device nodes are exactly ngspice's nodes} -body {
    set nodes {}
    foreach device [devicesOf $caseDeck] {
        lappend nodes {*}[lindex $device 1]
    }
    set nodes [lsearch -all -inline -not -exact [lsort -unique $nodes] 0]
    set known [lsort [ngspiceNodes $caseDeck]]
    expr {$nodes eq $known ? [llength $nodes] : "reader: $nodes, ngspice: $known"}
} -result 8

# ngspice rules
test netlist-3.1 {first line is the title, even when it looks like an instance} -body {
    set deck [writeFile title.sp "x1 a b c npnwrap\nx2 d e f npnwrap\n"]
    devicesOf $deck
} -result {{x2 {d e f}}}

test netlist-3.2 {an include on the first line is still read} -body {
    writeFile title_cells.spice "x3 g h i npnwrap\n"
    set deck [writeFile title_include.sp ".include title_cells.spice\nx4 j k l npnwrap\n"]
    devicesOf $deck
} -result {{x3 {g h i}} {x4 {j k l}}}

test netlist-3.3 {names and keywords are case-insensitive} -body {
    set deck [writeFile case.sp [join {
        title
        {.SUBCKT Cell A B}
        {XQ A B Gnd NpnWrap}
        {.ENDS CELL}
        {X1 Top Bottom CELL}
        {.Inc 'case_more.spice'}
    } \n]]
    writeFile case_more.spice "XQ2 TOP b 0 NPNWRAP\n"
    devicesOf $deck
} -result {{x1.xq {top bottom 0}} {xq2 {top b 0}}}

test netlist-3.4 {inline comments after ; // and a blank before $} -body {
    set deck [writeFile comments.sp [join {
        title
        {x1 a b c npnwrap;x9 d e f}
        {x2 a b c npnwrap // x9 d e f}
        {x3 a b c npnwrap $x9 d e f}
        {x4 a b c npnwrap	$ tab before the dollar}
        {r1 a b 1k$x}
        {; x9 d e f}
        {// x9 d e f}
        {$ x9 d e f}
        {  * x9 d e f}
    } \n]]
    netlist::read $deck
} -result {{x1 a b c npnwrap} {x2 a b c npnwrap} {x3 a b c npnwrap} {x4 a b c npnwrap} {r1 a b 1k$x}}

test netlist-3.5 {a $ inside .control is a variable unless a blank follows it} -body {
    set deck [writeFile control.sp [join {
        title
        .control
        {echo "vce x1 $&vce" $ comment}
        {let v = 1 ; comment}
        .endc
    } \n]]
    netlist::read $deck
} -result {.control {echo "vce x1 $&vce"} {let v = 1} .endc}

test netlist-3.6 {lines in .control are not instances} -body {
    set deck [writeFile control_x.sp "title\n.control\nx1 a b c npnwrap\n.endc\nx2 a b c npnwrap\n"]
    devicesOf $deck
} -result {{x2 {a b c}}}

test netlist-3.7 {comment lines may sit inside a continued line} -body {
    set deck [writeFile continued.sp [join {
        title
        {x1 a}
        {* comment}
        {}
        {+ b ; comment}
        {+ c npnwrap}
    } \n]]
    devicesOf $deck
} -result {{x1 {a b c}}}

test netlist-3.8 {quoted include with a blank in its name, relative to the including file} -body {
    writeFile "sub folder/inner.spice" ".include leaf.spice\n"
    writeFile "sub folder/leaf.spice" "x1 a b c npnwrap\n"
    writeFile leaf.spice "x9 d e f npnwrap\n"
    set deck [writeFile quoted.sp "title\n.include \"sub folder/inner.spice\"\n"]
    devicesOf $deck
} -result {{x1 {a b c}}}

test netlist-3.9 {parameters with blanks around = and in braces} -body {
    set deck [writeFile parameters.sp [join {
        title
        {.subckt cell a b c params: w = 1u l={ 1u + 1u }}
        {xq a b c npnwrap}
        {.ends}
        {.subckt plain a b c w = {2 * 1u} l=1u}
        {xq a b c npnwrap}
        {.ends}
        {x1 n1 n2 n3 cell w = {2*wu} l={ l1 + l2 }}
        {x2 n1 n2 n3 plain params: w=1u}
        {x3 n1 n2 n3 cell w={ 2 * wu }}
        {x4 n1 n2 n3 npnwrap m = 1}
    } \n]]
    devicesOf $deck
} -result {{x1.xq {n1 n2 n3}} {x2.xq {n1 n2 n3}} {x3.xq {n1 n2 n3}} {x4 {n1 n2 n3}}}

test netlist-3.10 {nested definitions are local to their parent} -body {
    set deck [writeFile nested.sp [join {
        title
        {.subckt outer p q}
        {.subckt inner a b}
        {xq a mid b npnwrap}
        {.ends inner}
        {xi p q inner}
        {xq2 q p gnd npnwrap}
        {.ends outer}
        {x1 n1 n2 outer}
    } \n]]
    devicesOf $deck
} -result {{x1.xi.xq {n1 x1.xi.mid n2}} {x1.xq2 {n2 n1 0}}}

test netlist-3.11 {global nodes and gnd keep their names inside instances} -body {
    set deck [writeFile global.sp [join {
        title
        {.global vbias}
        {.subckt cell a}
        {xq a vbias gnd npnwrap}
        {xq2 a vbias2 0 npnwrap}
        {.ends}
        {x1 n1 cell}
    } \n]]
    devicesOf $deck
} -result {{x1.xq {n1 vbias 0}} {x1.xq2 {n1 x1.vbias2 0}}}

test netlist-3.12 {the first of two definitions with one name is used} -body {
    set deck [writeFile twice.sp [join {
        title
        {.subckt cell a b c}
        {xq a b c npnwrap}
        {.ends}
        {.subckt cell c b a}
        {xq a b c npnwrap}
        {.ends}
        {x1 n1 n2 n3 cell}
    } \n]]
    devicesOf $deck
} -result {{x1.xq {n1 n2 n3}}}

test netlist-3.13 {.lib calls and sections are skipped, not read} -body {
    set deck [writeFile library.sp [join {
        title
        {.lib /nokit/models/cornerHBT.lib hbt_typ}
        {.LIB "/nokit/models/with blank.lib" typ}
        {.lib section}
        {.include no_such_file.spice}
        {xhidden a b c npnwrap}
        {.endl section}
        {x1 a b c npnwrap}
    } \n]]
    list [netlist::read $deck] [devicesOf $deck]
} -result {{{x1 a b c npnwrap}} {{x1 {a b c}}}}

test netlist-3.14 {kit devices are known, and subcircuits in the models are not expanded} -body {
    set deck [writeFile kit.sp [join {
        title
        {.subckt npnwrap c b e}
        {xinner c b e npnwrap}
        {.ends}
        {xr a b 0 rppd w=1u l=2u}
        {xm d g s b sg13_lv_nmos w=1u l=0.13u}
        {xc a 0 cap_cmim w=5u l=5u}
        {x1 a b c npnwrap}
    } \n]]
    devicesOf $deck
} -result {{x1 {a b c}}}

test netlist-3.15 {lines after .end are still read, as ngspice does} -body {
    set deck [writeFile end.sp "title\nx1 a b c npnwrap\n.end\nx2 d e f npnwrap\n"]
    devicesOf $deck
} -result {{x1 {a b c}} {x2 {d e f}}}

test netlist-3.16 {carriage returns are dropped} -body {
    set deck [writeFile crlf.sp "title\r\nx1 a b\r\n+ c npnwrap\r\n"]
    devicesOf $deck
} -result {{x1 {a b c}}}

# errors
test netlist-5.1 {ports of a top-level definition, without its parameters and case} -body {
    netlist::ports [netlist::read $caseDeck] AMP
} -result {in out vcc vss}

test netlist-5.2 {the first of two definitions gives the ports} -body {
    set deck [writeFile ports_twice.sp [join {
        title
        {.subckt cell a b c}
        {.ends}
        {.subckt cell c b a}
        {.ends}
    } \n]]
    netlist::ports [netlist::read $deck] cell
} -result {a b c}

test netlist-5.3 {a definition nested in another is not a top-level one} -body {
    set deck [writeFile ports_nested.sp [join {
        title
        {.subckt outer p q}
        {.subckt inner a b}
        {.ends inner}
        {.ends outer}
        {.subckt inner x y z}
        {.ends}
    } \n]]
    netlist::ports [netlist::read $deck] inner
} -result {x y z}

test netlist-5.4 {a subcircuit that is only nested, or missing, fails} -body {
    set deck [writeFile ports_missing.sp [join {
        title
        {.subckt outer p q}
        {.subckt inner a b}
        {.ends inner}
        {.ends outer}
        {.control}
        {.subckt inner a b}
        {.endc}
    } \n]]
    list [catch {netlist::ports [netlist::read $deck] inner} message] $message
} -result {1 {netlist: no top-level subcircuit inner}}

test netlist-4.1 {an unknown subcircuit fails and is named} -body {
    set deck [writeFile unknown.sp [join {
        title
        {.subckt cell a b c}
        {xa a b c nosuch}
        {.ends}
        {x1 n1 n2 n3 cell}
    } \n]]
    devicesOf $deck
} -returnCodes error -result {netlist: x1.xa uses unknown subcircuit nosuch (not defined in the deck, not a kit device, not among the models: npnwrap)}

test netlist-4.2 {a nested definition is unknown outside its parent} -body {
    set deck [writeFile outside.sp [join {
        title
        {.subckt outer p q}
        {.subckt inner a b}
        {xq a mid b npnwrap}
        {.ends inner}
        {.ends outer}
        {x1 n1 n2 inner}
    } \n]]
    devicesOf $deck
} -returnCodes error -match glob -result {netlist: x1 uses unknown subcircuit inner *}

test netlist-4.3 {a kit HBT that is not among the models fails} -body {
    set deck [writeFile hbt.sp "title\nxq1 c b e 0 npn13G2 Nx=1\nxq2 c b e 0 npn13G2l Nx=1\n"]
    devicesOf $deck npn13G2
} -returnCodes error -match glob -result {netlist: xq2 uses unknown subcircuit npn13g2l *}

test netlist-4.4 {too many nodes for the ports fail} -body {
    set deck [writeFile many.sp "title\n.subckt cell a b\nxq a b 0 npnwrap\n.ends\nx1 n1 n2 n3 cell\n"]
    devicesOf $deck
} -returnCodes error -result {netlist: x1 has 3 nodes, but subcircuit cell has 2 ports}

test netlist-4.5 {too few nodes for the ports fail one level down} -body {
    set deck [writeFile few.sp [join {
        title
        {.subckt leaf a b c}
        {xq a b c npnwrap}
        {.ends}
        {.subckt cell a b}
        {xl a b leaf}
        {.ends}
        {x1 n1 n2 cell}
    } \n]]
    devicesOf $deck
} -returnCodes error -result {netlist: x1.xl has 2 nodes, but subcircuit leaf has 3 ports}

test netlist-4.6 {a missing include file fails and names the including line} -body {
    set deck [writeFile missing.sp "title\nx1 a b c npnwrap\n.include \"no_such.spice\"\n"]
    netlist::read $deck
} -returnCodes error -match glob -result {netlist: */missing.sp line 3: cannot open include file no_such.spice}

test netlist-4.7 {a missing deck fails} -body {
    netlist::read [file join $scratch no_such.sp]
} -returnCodes error -match glob -result {netlist: cannot open */no_such.sp}

test netlist-4.8 {a file that includes itself fails} -body {
    writeFile loop.spice ".include loop_back.spice\n"
    writeFile loop_back.spice ".include loop.spice\n"
    netlist::read [writeFile loop.sp "title\n.include loop.spice\n"]
} -returnCodes error -match glob -result {netlist: */loop.spice includes itself}

test netlist-4.9 {a subcircuit without .ends fails} -body {
    devicesOf [writeFile open.sp "title\n.subckt cell a b\nxq a b 0 npnwrap\n"]
} -returnCodes error -result {netlist: .subckt cell has no .ends}

test netlist-4.10 {.ends without .subckt fails} -body {
    devicesOf [writeFile close.sp "title\nxq a b 0 npnwrap\n.ends\n"]
} -returnCodes error -result {netlist: .ends without .subckt: .ends}

test netlist-4.11 {a subcircuit that contains itself fails} -body {
    devicesOf [writeFile self.sp "title\n.subckt cell a\nxs a cell\n.ends\nx1 n1 cell\n"]
} -returnCodes error -result {netlist: x1.xs: subcircuit cell contains itself}

test netlist-4.12 {a continuation at the start of an included file fails} -body {
    writeFile orphan.spice "+ a b c npnwrap\n"
    netlist::read [writeFile orphan.sp "title\n.include orphan.spice\n"]
} -returnCodes error -match glob -result {netlist: */orphan.spice line 1: continuation before any line}

test netlist-4.13 {a .lib section without .endl fails} -body {
    netlist::read [writeFile section.sp "title\n.lib typ\nx1 a b c npnwrap\n"]
} -returnCodes error -match glob -result {netlist: */section.sp: .lib section typ has no .endl}

test netlist-4.14 {an instance without a subcircuit fails} -body {
    devicesOf [writeFile bare.sp "title\nx1\n"]
} -returnCodes error -result {netlist: x1 names no subcircuit}

file delete -force $scratch
cleanupTests
