load "plots/style.gp"

set logscale xy
set xrange [10:1e5]
set format x "%.0s%c"
set format y "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Output noise density (V/rtHz)"
set key top right

plot for [i = 1:|titles|] files[i] using (column(2*columns[i] - 1)):(column(2*columns[i])) \
    with lines linetype i title titles[i]
