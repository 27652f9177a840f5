if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/calibration.gp DATA OUTPUT"
    exit status 2
}
data = ARG1

# every line must be read as a point, because gnuplot skips what it cannot parse,
# and stats leaves its variables undefined when it finds no point at all
if (system(sprintf("test -s '%s' && echo found", data)) ne "found") {
    print sprintf("calibration plot: no data in %s", data)
    exit status 1
}
lines = int(system(sprintf("grep -cvE '^[[:space:]]*(#|$)' '%s'", data)))
stats data using 1:2 nooutput
points = exists("STATS_records") ? STATS_records : 0
if (points < 2 || points != lines) {
    print sprintf("calibration plot: %d of %d lines read in %s", points, lines, data)
    exit status 1
}
stop = STATS_max_x
stats data using ($4 > 0 ? $1 : NaN) nooutput
if (!exists("STATS_records")) {
    print sprintf("calibration plot: DONE never rises in %s", data)
    exit status 1
}
done = STATS_min

set terminal pngcairo size 640,400 noenhanced font "sans,10"
set output ARG2
set multiplot layout 2,1 margins 0.12,0.96,0.13,0.97 spacing 0,0.04
set grid
set xrange [0:stop]
unset key
set arrow from done, graph 0 to done, graph 1 nohead linecolor rgb "#c00000" dashtype 2

set ylabel "OUTP - OUTN (mV)"
set format x ""
plot data using 1:2 with lines linecolor rgb "black"

set ylabel "CODE"
set yrange [0:130]
set ytics 0,32,128
set format x "%g"
set xlabel "Time (us)"
set label "DONE" at done, graph 0.5 right offset -0.5,0 textcolor rgb "#c00000"
plot data using 1:3 with steps linecolor rgb "#0050c0" linewidth 1.5

unset multiplot
