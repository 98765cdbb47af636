# ==========================================================================
# trim.gp  slave centre against trim code, ten samples
# ==========================================================================

load style

set xrange [-0.5:15.5]
set xtics 0, 1, 15
set xlabel "Trim code (LSB)"
set ylabel "Centre frequency (MHz)"
set key top right

plot 2.0 with lines dt 2 lw 1 lc rgb "#777777" title "2 MHz", \
     data index 0 using 1:2 with linespoints pt 7 ps 0.5 lw 1 lc rgb "#3355ff" title "tt, mismatch samples 1 to 10", \
     for [sample = 1:9] data index sample using 1:2 with linespoints pt 7 ps 0.5 lw 1 lc rgb "#3355ff" notitle
