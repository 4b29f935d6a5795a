if (!exists("data")) data = "build/plots/spec/dc_codes/tt/top_plates.txt"
if (!exists("output")) output = "doc/plots/conversion_tt.png"

set terminal pngcairo size 800,480 font ",10"
set output output
set title "Top plates through the first two conversions, tt (dc\\_codes, comparator and skew cell extracted)"
set xlabel "time (us)"
set ylabel "top plate (V)"
set xrange [0.35:2.45]
set yrange [0:1.8]
set key top right
set grid

plot data using ($1*1e6):2 with lines lw 1.5 title "TOPP", \
     data using ($3*1e6):4 with lines lw 1.5 title "TOPN", \
     data using ($5*1e6):($6*0.15) with lines lc rgb "#bbbbbb" title "CLK (scaled)"
