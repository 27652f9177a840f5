if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/transimpedance.gp AC_RUNS OUTPUT"
    exit status 2
}
runs = ARG1
corners = "tt ss_hot ss_cold ff_cold ff_hot"
steps = "transimpedance transimpedance_low"
data(corner, step) = sprintf("%s/%s/%s.dat", runs, corner, step)

# every line of every corner must be read as a point, because gnuplot skips what it cannot parse,
# and stats leaves its variables undefined when it finds no point at all
do for [corner in corners] {
    do for [step in steps] {
        file = data(corner, step)
        if (system(sprintf("test -s '%s' && echo found", file)) ne "found") {
            print sprintf("transimpedance: no data in %s", file)
            exit status 1
        }
        lines = int(system(sprintf("grep -cvE '^[[:space:]]*(#|$)' '%s'", file)))
        undefine STATS_records
        stats file using 1:2 nooutput
        points = exists("STATS_records") ? STATS_records : 0
        if (points < 2 || points != lines) {
            print sprintf("transimpedance: %d of %d lines read in %s", points, lines, file)
            exit status 1
        }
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
set key bottom left title "Corner" maxrows 5
# the upper step solid, the lower step (STEP high) dashed in the same colour
plot for [i=1:5] data(word(corners, i), "transimpedance") using 1:2 with lines linetype i linewidth 1.5 \
         title word(corners, i), \
     for [i=1:5] data(word(corners, i), "transimpedance_low") using 1:2 with lines linetype i linewidth 1.5 \
         dashtype 2 title word(corners, i)." STEP high"
