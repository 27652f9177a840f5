if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/transimpedance.gp AC_RUNS OUTPUT"
    exit status 2
}
runs = ARG1
corners = "tt ss_hot ss_cold ff_cold ff_hot"
data(corner) = sprintf("%s/%s/transimpedance.dat", runs, corner)

# every line of every corner must be read as a point, because gnuplot skips what it cannot parse,
# and stats leaves its variables undefined when it finds no point at all
do for [corner in corners] {
    if (system(sprintf("test -s '%s' && echo found", data(corner))) ne "found") {
        print sprintf("transimpedance: no data in %s", data(corner))
        exit status 1
    }
    lines = int(system(sprintf("grep -cvE '^[[:space:]]*(#|$)' '%s'", data(corner))))
    stats data(corner) using 1:2 nooutput
    points = exists("STATS_records") ? STATS_records : 0
    if (points < 2 || points != lines) {
        print sprintf("transimpedance: %d of %d lines read in %s", points, lines, data(corner))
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
set logscale x
set xrange [1e3:2e10]
set format x "%.0s %cHz"
set xlabel "Frequency"
set ylabel "Transimpedance (dBohm)"
set grid
set key bottom left title "Corner"
plot for [corner in corners] data(corner) using 1:2 with lines linewidth 1.5 title corner
