if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/dac-transfer.gp DATA OUTPUT"
    exit status 2
}
data = ARG1

# every code from 0 to 127 in order, and every line read as a point, because gnuplot
# skips what it cannot parse, and stats leaves its variables undefined when it finds no point at all
if (system(sprintf("test -s '%s' && echo found", data)) ne "found") {
    print sprintf("dac transfer: no data in %s", data)
    exit status 1
}
lines = int(system(sprintf("grep -cvE '^[[:space:]]*(#|$)' '%s'", data)))
stats data using 1:2 nooutput
points = exists("STATS_records") ? STATS_records : 0
if (points != lines || points != 128) {
    print sprintf("dac transfer: %d of %d lines read in %s, where 128 codes are needed", points, lines, data)
    exit status 1
}
stats data using ($1 == $0 ? 0 : 1) nooutput
if (STATS_sum != 0) {
    print sprintf("dac transfer: %d of the 128 codes in %s are missing or out of order", STATS_sum, data)
    exit status 1
}

set terminal pngcairo size 640,400 noenhanced font "sans,10"
set output ARG2
set xrange [0:127]
set xtics 0,16,128
set xlabel "CODE"
set ylabel "DAC current (uA)"
set grid
unset key
plot data using 1:2 with linespoints linecolor rgb "#0050c0" pointtype 7 pointsize 0.4
