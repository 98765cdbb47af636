# ==========================================================================
# lock.gp  control voltage through the lock at tt
# ==========================================================================

load style

set xlabel "Time (µs)"
set ylabel "vctl (V)"
set key bottom right
set arrow from locked, graph 0 to locked, graph 1 nohead dt 2 lc rgb "#777777"
set label sprintf("locked at %.1f µs", locked) at locked, graph 0.08 offset 0.5, 0

plot data using 1:2 with lines lw 1.5 lc rgb "#3355ff" title "vctl, tt"
