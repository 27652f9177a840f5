if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/crosstalk.gp DUAL_PACKAGE_RUN OUTPUT"
    exit status 2
}
run = ARG1
curves = "crosstalk_ab_1nh crosstalk_ba_1nh crosstalk_ab_2nh crosstalk_ba_2nh"
titles = "'A to B, 1 nH' 'B to A, 1 nH' 'A to B, 2 nH' 'B to A, 2 nH'"
data(curve) = sprintf("%s/%s.dat", run, curve)

# every line of every curve must be read as a point, because gnuplot skips what it cannot parse,
# and stats leaves its variables undefined when it finds no point at all
do for [curve in curves] {
    file = data(curve)
    if (system(sprintf("test -s '%s' && echo found", file)) ne "found") {
        print sprintf("crosstalk: no data in %s", file)
        exit status 1
    }
    lines = int(system(sprintf("grep -cvE '^[[:space:]]*(#|$)' '%s'", file)))
    undefine STATS_records
    stats file using 1:2 nooutput
    points = exists("STATS_records") ? STATS_records : 0
    if (points < 2 || points != lines) {
        print sprintf("crosstalk: %d of %d lines read in %s", points, lines, file)
        exit status 1
    }
}

set terminal pngcairo size 640,400 noenhanced font "sans,10"
set linetype 1 linecolor rgb "black"
set linetype 2 linecolor rgb "#c00000"
set linetype 3 linecolor rgb "black" dashtype 2
set linetype 4 linecolor rgb "#c00000" dashtype 2
set output ARG2
set logscale x
set xrange [1e6:8e8]
set format x "%.0s %cHz"
set xlabel "Frequency"
set ylabel "Other channel's output over the driven one's (dB)"
set grid
set key top left title "Signal, package"
plot for [i=1:4] data(word(curves, i)) using 1:2 with lines linetype i linewidth 1.5 title word(titles, i)
