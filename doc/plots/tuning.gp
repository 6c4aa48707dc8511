# VCO tuning curves for doc/tuning.png, run by scripts/datasheet.tcl
# Needs data (the folder of tune_<corner>.dat and window.dat), png and caption, set with -e.

corners = "tt ss_cold ss_hot ff_cold ff_hot"

# f axis rounded up to 0.5 GHz over the fastest corner
top = 0
do for [corner in corners] {
    stats data."/tune_".corner.".dat" using 2 nooutput
    top = (STATS_max > top) ? STATS_max : top
}
top = ceil(top*1.05*2)/2.0

set terminal pngcairo size 800,500 font "DejaVu Sans,11" noenhanced
set output png

set title "VCO tuning curves"
set label 1 caption at screen 0.5, 0.03 center font ",9"
set bmargin 5.5

set xlabel "Vctrl (V)"
set ylabel "f_VCO (GHz)"
set xrange [0:2]
set yrange [0:top]
set xtics 0.2
set grid lc rgb "#e8e8e8"
set key top right box opaque

# specification's range
set arrow 1 from graph 0, first 0.64 to graph 1, first 0.64 nohead lc rgb "#606060" dt 2
set arrow 2 from graph 0, first 0.96 to graph 1, first 0.96 nohead lc rgb "#606060" dt 2
set label 2 "0.64 GHz" at graph 0.99, first 0.64 right offset 0, -0.6 font ",9" tc rgb "#606060"
set label 3 "0.96 GHz" at graph 0.99, first 0.96 right offset 0, 0.6 font ",9" tc rgb "#606060"

plot data."/window.dat" using 1:(0):(0):(top) with vectors nohead lc rgb "#909090" dt 3 notitle, \
     data."/window.dat" using 1:(0.03*top):2 with labels left rotate by 90 offset -0.7, 0 font ",9" tc rgb "#707070" notitle, \
     data."/tune_tt.dat" using 1:2 with linespoints lw 2 pt 7 ps 0.8 lc rgb "#000000" title "tt", \
     data."/tune_ss_cold.dat" using 1:2 with linespoints lw 2 pt 5 ps 0.8 lc rgb "#1f4e9c" title "ss_cold", \
     data."/tune_ss_hot.dat" using 1:2 with linespoints lw 2 pt 4 ps 0.8 lc rgb "#4aa3df" title "ss_hot", \
     data."/tune_ff_cold.dat" using 1:2 with linespoints lw 2 pt 9 ps 0.9 lc rgb "#b2182b" title "ff_cold", \
     data."/tune_ff_hot.dat" using 1:2 with linespoints lw 2 pt 8 ps 0.9 lc rgb "#f08030" title "ff_hot"
