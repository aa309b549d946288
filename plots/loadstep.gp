load "plots/style.gp"

set multiplot layout |titles|, 1 margins 0.12, 0.97, 0.11, 0.93 spacing 0, 0.05
set format y "%.2f"
set key bottom right
set ylabel "VOUT (V)"
set format x ""
unset label 100
do for [i = 1:|titles|] {
    if (i > 1) {
        set key notitle
    }
    if (i == |titles|) {
        set format x "%g"
        set xlabel "Time (ms)"
        set label 100 run at screen 0.99, 0.97 right font ",7" textcolor rgb "#707070"
    }
    plot files[i] using (1e3*column(2*columns[i] - 1)):(column(2*columns[i])) \
        with lines linetype i title titles[i]
}
unset multiplot
