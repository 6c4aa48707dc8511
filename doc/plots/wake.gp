# Wake-up waveforms for doc/wake.png, run by scripts/datasheet.tcl
# Needs data (the folder of wake.dat), png, caption, vdd, and t_pd and t_ready in ns, set with -e.

set terminal pngcairo size 800,500 font "DejaVu Sans,11" noenhanced
set output png

set multiplot title "Wake-up from power-down"
set lmargin at screen 0.13
set rmargin at screen 0.97
set xrange [0:*]
set autoscale xfixmax
set yrange [-0.15*vdd:1.2*vdd]
set ytics 0, vdd/2, vdd format "%.1f"
set grid lc rgb "#e8e8e8"
set key off

# PD release and CLK_READY rise on every panel
set arrow 1 from t_pd, graph 0 to t_pd, graph 1 nohead lc rgb "#909090" dt 2
set arrow 2 from t_ready, graph 0 to t_ready, graph 1 nohead lc rgb "#909090" dt 2

# PD
set tmargin at screen 0.88
set bmargin at screen 0.66
set format x ""
set ylabel "PD (V)"
set label 1 sprintf("PD released at %.3g ns", t_pd) at t_pd, graph 0.5 left offset 1, 0 font ",9"
plot data."/wake.dat" using 1:2 with lines lw 2 lc rgb "#1f4e9c"
unset label 1

# CLK_READY
set tmargin at screen 0.63
set bmargin at screen 0.41
set ylabel "CLK_READY (V)"
set label 2 sprintf("CLK_READY rises %.0f ns after PD", t_ready - t_pd) at t_ready, graph 0.5 right offset -1, 0 font ",9"
plot data."/wake.dat" using 1:3 with lines lw 2 lc rgb "#b2182b"
unset label 2

# CLK_OUT
set tmargin at screen 0.38
set bmargin at screen 0.16
set format x "%g"
set xlabel "time (ns)"
set ylabel "CLK_OUT (V)"
set label 3 caption at screen 0.5, 0.03 center font ",9"
plot data."/wake.dat" using 1:4 with lines lw 1 lc rgb "#000000"

unset multiplot
