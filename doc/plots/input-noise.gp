if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/input-noise.gp NOISE_RUNS OUTPUT"
    exit status 2
}
runs = ARG1
codes = "0 64 127"
data(code) = sprintf("%s/tt_code_%s/input_noise.dat", runs, code)

# every line of every code must be read as a point, because gnuplot skips what it cannot parse,
# and stats leaves its variables undefined when it finds no point at all
do for [code in codes] {
    if (system(sprintf("test -s '%s' && echo found", data(code))) ne "found") {
        print sprintf("input noise: no data in %s", data(code))
        exit status 1
    }
    lines = int(system(sprintf("grep -cvE '^[[:space:]]*(#|$)' '%s'", data(code))))
    stats data(code) using 1:2 nooutput
    points = exists("STATS_records") ? STATS_records : 0
    if (points < 2 || points != lines) {
        print sprintf("input noise: %d of %d lines read in %s", points, lines, data(code))
        exit status 1
    }
}

set terminal pngcairo size 640,400 noenhanced font "sans,10"
set linetype 1 linecolor rgb "black"
set linetype 2 linecolor rgb "#c00000"
set linetype 3 linecolor rgb "#0050c0"
set output ARG2
set logscale x
set xrange [1e6:8e8]
set xtics ("1 MHz" 1e6, "10 MHz" 1e7, "100 MHz" 1e8, "800 MHz" 8e8)
set xlabel "Frequency"
set ylabel "Input noise current (pA/√Hz)"
set yrange [0:*]
set grid
set key top right title "CODE, tt"
plot for [code in codes] data(code) using 1:($2 * 1e12) with lines linewidth 1.5 title code
