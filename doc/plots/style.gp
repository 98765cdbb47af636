# ==========================================================================
# style.gp  terminal and frame shared by the datasheet plots
# ==========================================================================

set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set output output
set encoding utf8
set grid lc rgb "#d8d8d8" lw 1
set border lw 1
set key box opaque
