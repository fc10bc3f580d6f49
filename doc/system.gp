# Plots of the system layer; make doc passes sweep, spectrum, run and out
set terminal pngcairo size 800,520 font "sans,11"
set grid
set key top left

# SQNR against input level
set output out."/sqnr_level.png"
set xlabel "input level (dBFS)"
set ylabel "SQNR (dB)"
set xrange [-60:0]
set yrange [0:120]
set title "Peak SQNR of the second-order 4-bit CRFF loop (Hann window, ".run.")"
plot sweep using 1:2 with linespoints pointtype 7 pointsize 0.6 title "OSR 32 (reference)", \
     sweep using 1:3 with linespoints pointtype 5 pointsize 0.6 title "OSR 96 (thesis prototype)", \
     "-" using 1:2 with points pointtype 6 pointsize 2 title "thesis, figure 3.1: 112 dB at -1.5 dBFS"
-1.5 112
e

# Output spectrum at -1.5 dBFS
set output out."/spectrum.png"
set xlabel "frequency (Hz)"
set ylabel "power (dBFS per bin)"
set xrange [1e4:2e7]
set logscale x
set yrange [-180:10]
set key top left
set title "Loop output at -1.5 dBFS, OSR 32 (Hann window, ".run.")"
set arrow from 625e3, graph 0 to 625e3, graph 1 nohead dashtype 2
set label "band edge 625 kHz" at 700e3, -165
plot spectrum using 2:3 with lines title "output spectrum"
