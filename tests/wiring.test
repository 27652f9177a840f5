package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
set caseDirectory [file join $testDirectory cases]
lappend auto_path [file join [file dirname $testDirectory] meas]
package require neebal::meas 1.0

set caseLines [netlist::read [file join $caseDirectory wiring_stage.spice]]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# resistors
test resistors-1 {wire resistors only, capacitors and devices left out} -body {
    llength [wiring::resistors $::caseLines]
} -result 8

test resistors-2 {a value with a unit suffix is refused} -body {
    wiring::resistors {{R1 a b 1k}}
} -returnCodes error -result {wiring: resistor R1 has the value '1k', not a positive number of ohms}

test resistors-3 {a resistor line with a missing node is refused} -body {
    wiring::resistors {{R1 a 1.0}}
} -returnCodes error -result {wiring: resistor line 'R1 a 1.0' is not NAME NODE NODE VALUE}

test resistors-4 {a zero resistor is refused} -body {
    wiring::resistors {{R1 a b 0}}
} -returnCodes error -match glob -result {wiring: resistor R1 has the value '0'*}

# between
test between-1 {series and parallel paths} -body {
    near [wiring::between [wiring::resistors $::caseLines] ep ep__t1] [expr {12.0 / 7}]
} -result 1

test between-2 {an unbalanced bridge} -body {
    near [wiring::between {{a b 1} {a c 2} {b d 2} {c d 1} {b c 1}} a d] 1.4
} -result 1

test between-3 {the same from the other end} -body {
    near [wiring::between {{a b 1} {a c 2} {b d 2} {c d 1} {b c 1}} d a] 1.4
} -result 1

test between-4 {a dead branch carries no current} -body {
    near [wiring::between {{a b 1} {b c 2} {b x 5} {x y 7}} a c] 3.0
} -result 1

test between-5 {nodes in separate networks} -body {
    wiring::between {{a b 1} {c d 1}} a d
} -returnCodes error -result {wiring: no path of resistors joins a and d}

test between-6 {a node that no resistor reaches} -body {
    wiring::between {{a b 1}} a z
} -returnCodes error -result {wiring: no resistor reaches z}

test between-7 {both ends on one node} -body {
    wiring::between {{a b 1}} a a
} -returnCodes error -result {wiring: both ends are a}

# terminations
test terminations-1 {each port's rppd with its emitter net and both ends, in either order of nodes} -body {
    wiring::terminations $::caseLines {OUTP OUTN}
} -result {{OUTP ep ep__t1 OUTP__t0} {OUTN en en__t1 OUTN__t0}}

test terminations-2 {the case's figures per side} -body {
    set resistors [wiring::resistors $::caseLines]
    lmap termination [wiring::terminations $::caseLines {OUTP OUTN}] {
        lassign $termination port emitter inner outer
        format %.4f [expr {[wiring::between $resistors $emitter $inner] + [wiring::between $resistors $outer $port]}]
    }
} -result {2.2143 3.2500}

test terminations-3 {a port that no rppd reaches} -body {
    wiring::terminations $::caseLines {OUTQ}
} -returnCodes error -result {wiring: 0 rppd join an emitter net to OUTQ, not one}

test terminations-4 {two rppd on one port} -body {
    wiring::terminations [concat $::caseLines {{X9 OUTP ep VSS rppd l=1u w=10u}}] {OUTP}
} -returnCodes error -result {wiring: 2 rppd join an emitter net to OUTP, not one}

cleanupTests
