# ==========================================================================
# vco.gp  master's differential output once locked at tt
# ==========================================================================

load style

set xlabel "Time (µs)"
set ylabel "vcop - vcon (mV)"
set key top right
set offsets 0, 0, 80, 0

plot data using 1:2 with lines lw 1.5 lc rgb "#dd2222" title "master at tt, locked"
