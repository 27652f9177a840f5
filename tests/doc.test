package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join [file dirname $testDirectory] doc values.tcl]

test rounded-1 {three significant figures} {
    list [rounded 74.2388] [rounded 0.6527] [rounded 119.753] [rounded 44.9652] [rounded -65.4321]
} {74.2 0.653 120 45.0 -65.4}

test rounded-2 {integer digits are kept} {
    list [rounded 1886.18] [rounded 2297.57] [rounded 249.45]
} {1886 2298 249}

test rounded-3 {no digit beyond those printed} {
    list [rounded 0.0007] [rounded 0.505] [rounded 0.12] [rounded 129] [rounded 1]
} {0.0007 0.505 0.12 129 1}

test rounded-4 {a figure near its bound keeps its margin} {
    list [rounded 1.4966 {1.5}] [rounded 0.9995 {1}] [rounded 1.4491 {1.5}] [rounded 1.8336 {2}] [rounded 74.2388 {70}]
} {1.497 0.9995 1.45 1.83 74.2}

test rounded-5 {both bounds of a range count} {
    list [rounded 5.79237 {5.5 6.5}] [rounded 6.4987 {5.5 6.5}]
} {5.79 6.499}

test rounded-6 {zero, a miss and text} {
    list [rounded 0.0] [rounded 2.0043 {2}] [rounded ""] [rounded n/a]
} {0 2.004 {} n/a}

test bounds-1 {bounds of each kind of limit} {
    list [bounds_of min 70] [bounds_of max 1.5] [bounds_of range {5.5 6.5}]
} {70 1.5 {5.5 6.5}}

cleanupTests
