if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/depth-profile.gp DATA OUTPUT"
    exit status 2
}
data = ARG1

# every line must be read as a point, because gnuplot skips what it cannot parse,
# and stats leaves its variables undefined when it finds no point at all
if (system(sprintf("test -s '%s' && echo found", data)) ne "found") {
    print sprintf("depth profile: no data in %s", data)
    exit status 1
}
lines = int(system(sprintf("grep -cvE '^[[:space:]]*(#|$)' '%s'", data)))
stats data using 1:3 nooutput
points = exists("STATS_records") ? STATS_records : 0
if (points < 2 || points != lines) {
    print sprintf("depth profile: %d of %d lines read in %s", points, lines, data)
    exit status 1
}

set terminal pngcairo size 640,400 noenhanced font "sans,10"
set output ARG2
set xrange [0:*]
set xlabel "Fringe frequency (MHz)"
set ylabel "Magnitude re the strongest reflector (dB)"
set yrange [-160:5]
set grid
set key top right
plot data using 1:3 with lines linecolor rgb "#c04000" title "noiseless", \
     data using 1:2 with lines linecolor rgb "#0050c0" title "with the model's noise"
