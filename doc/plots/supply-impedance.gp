if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/supply-impedance.gp PACKAGE_RUNS OUTPUT"
    exit status 2
}
runs = ARG1
corners = "tt ss_hot ss_cold ff_cold ff_hot"
data(corner) = sprintf("%s/%s/supply_impedance.dat", runs, corner)

# every line of every corner must be read as a point, because gnuplot skips what it cannot parse,
# and stats leaves its variables undefined when it finds no point at all
do for [corner in corners] {
    file = data(corner)
    if (system(sprintf("test -s '%s' && echo found", file)) ne "found") {
        print sprintf("supply impedance: no data in %s", file)
        exit status 1
    }
    lines = int(system(sprintf("grep -cvE '^[[:space:]]*(#|$)' '%s'", file)))
    undefine STATS_records
    stats file using 1:2 nooutput
    points = exists("STATS_records") ? STATS_records : 0
    if (points < 2 || points != lines) {
        print sprintf("supply impedance: %d of %d lines read in %s", points, lines, file)
        exit status 1
    }
}

set terminal pngcairo size 640,400 noenhanced font "sans,10"
set linetype 1 linecolor rgb "black"
set linetype 2 linecolor rgb "#c00000"
set linetype 3 linecolor rgb "#0050c0"
set linetype 4 linecolor rgb "#008000"
set linetype 5 linecolor rgb "#e08000"
set output ARG2
set logscale xy
set xrange [1e6:2e9]
set format x "%.0s %cHz"
set xlabel "Frequency"
set ylabel "Supply impedance at the die, VCC to VSS (ohm)"
set grid
set key top left title "Corner" maxrows 5
plot for [i=1:5] data(word(corners, i)) using 1:2 with lines linetype i linewidth 1.5 title word(corners, i)
