set terminal pngcairo size 640,420 font "DejaVu Sans,10" noenhanced
set encoding utf8
set output output

set linetype 1 lc rgb "#1f5fa8" lw 1.6
set linetype 2 lc rgb "#c8402a" lw 1.6
set linetype 3 lc rgb "#2e8b3a" lw 1.6
# Dashed copies of the first three, for a model over its simulation
set linetype 4 lc rgb "#1f5fa8" lw 1.6 dt 2
set linetype 5 lc rgb "#c8402a" lw 1.6 dt 2
set linetype 6 lc rgb "#2e8b3a" lw 1.6 dt 2
set linetype cycle 6

set grid xtics ytics mxtics lc rgb "#d8d8d8" lw 0.6
set key box opaque samplen 2.5 spacing 1.1
set key title condition
set tmargin 2.2
set label 100 run at screen 0.99, 0.97 right font ",7" textcolor rgb "#707070"
