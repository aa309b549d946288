load "plots/style.gp"

set logscale x
set xrange [1:1e7]
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Supply rejection (dB)"
set key bottom left

plot for [i = 1:|titles|] files[i] using (column(2*columns[i] - 1)):(column(2*columns[i])) \
    with lines linetype i title titles[i]
