# gnuplot -e "data='FOLDER'; out='FOLDER'" scripts/datasheet_plots.gp
set terminal pngcairo size 720,420 font "sans,10"
set grid

# SPECTRUM
set output out.'/model_spectrum.png'
set title "Model spectrum at tt, 4096 points, 497.8 kHz at -1 dBFS"
set xlabel "Frequency (kHz)"
set ylabel "Power (dBFS)"
set xrange [0:500]
set yrange [-130:0]
plot data.'/spectrum.dat' using 1:2 with lines lc rgb "#1f4e79" notitle

# TRANSFER AND INL
set output out.'/model_transfer.png'
set terminal pngcairo size 720,620 font "sans,10"
set multiplot layout 2,1
set title "Model transfer at tt, mismatch sample of model_sndr, noise off" noenhanced
set xlabel "Differential input (V)"
set ylabel "Code"
set xrange [-1.25:1.25]
set yrange [0:1023]
plot data.'/transfer.dat' using 1:2 with lines lc rgb "#1f4e79" notitle
set title "INL against the best-fit line"
set xlabel "Code"
set ylabel "INL (LSB)"
set xrange [0:1023]
set yrange [-0.5:0.5]
plot data.'/inl.dat' using 1:2 with lines lc rgb "#1f4e79" notitle
unset multiplot

# OFFSET HISTOGRAM
set terminal pngcairo size 720,420 font "sans,10"
set output out.'/comp_offset_histogram.png'
set title "Comparator offset, 40 mismatch samples at tt, extracted"
set xlabel "Offset (mV)"
set ylabel "Samples"
set xrange [-15:15]
set yrange [0:8]
set style fill solid 0.6
width = 1.0
bin(x) = width * floor(x / width) + width / 2.0
plot data.'/offset.dat' using (bin($1)):(1.0) smooth frequency with boxes lc rgb "#1f4e79" notitle
