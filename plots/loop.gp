load "plots/style.gp"

# atan2 folds the phase into one turn, so each series is unwrapped point by
# point, starting again at its first row, as in loop_margin.tcl
unwrap(phase) = (turn = column(0) == 0 ? 0 : 360*floor((previous - phase)/360.0 + 0.5), \
    previous = phase + turn)
magnitude_db(real, imaginary) = 20*log10(sqrt(real**2 + imaginary**2))
phase_deg(real, imaginary) = unwrap(180/pi*atan2(imaginary, real))

set logscale x
set xrange [1e-3:1e7]
set xtics 10
set multiplot layout 2, 1 margins 0.12, 0.95, 0.11, 0.93 spacing 0, 0.03
set key top right

# MAGNITUDE
set format x ""
set ylabel "Loop gain (dB)"
unset label 100
plot for [i = 1:|titles|] files[i] using (column(2*columns[i] - 1)):(magnitude_db(column(2*columns[i]), column(2*columns[i] + 1))) \
    with lines linetype i title titles[i], 0 with lines lc rgb "#909090" dt 3 notitle

# PHASE
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Loop phase (deg)"
set yrange [-360:0]
set ytics 90
set label 100 run at screen 0.99, 0.97 right font ",7" textcolor rgb "#707070"
unset key
plot for [i = 1:|titles|] files[i] using (column(2*columns[i] - 1)):(phase_deg(column(2*columns[i]), column(2*columns[i] + 1))) \
    with lines linetype i title titles[i], -180 with lines lc rgb "#909090" dt 3 notitle
unset multiplot
