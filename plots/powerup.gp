load "plots/style.gp"

set xlabel "Time (ms)"
set ylabel "Voltage (V)"
set yrange [0:*]
set autoscale xfix
set format x "%g"
set xtics 2
set key bottom right

plot for [i = 1:|titles|] files[i] using (1e3*column(2*columns[i] - 1)):(column(2*columns[i])) \
    with lines linetype i title titles[i]
