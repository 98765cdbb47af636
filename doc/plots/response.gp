# ==========================================================================
# response.gp  slave filter's gain at four corners
# ==========================================================================

load style

set logscale x
set xrange [0.5:6]
set xtics (0.5, 1, 1.5, 2, 3, 4, 6)
set yrange [-40:5]
set xlabel "Frequency (MHz)"
set ylabel "Gain (dB)"
set key bottom right

plot data index 0 using 1:2 with lines lw 2 lc rgb "#222222" title "tt", \
     data index 1 using 1:2 with lines lw 2 lc rgb "#3355ff" title "ss_cold", \
     data index 2 using 1:2 with lines lw 2 lc rgb "#dd2222" title "ss_hot", \
     data index 3 using 1:2 with lines lw 2 lc rgb "#33aa33" title "ff_cold"
