# ------------------------------------------------------------------
# nf.gp   noise figure at three corners
# ------------------------------------------------------------------

load 'build/datasheet/nf_labels.gp'
load 'doc/plots/common.gp'
set output 'build/datasheet/nf.png'

set title "TMA2X2 noise figure, 50 ohm source at 290 K" font ",11"
set xlabel "Frequency (GHz)"
set ylabel "NF (dB)"
set xrange [0:8]
set yrange [0:*]
set key bottom right
set bmargin 4

plot for [i=1:|legend|] 'build/datasheet/nf.dat' using 1:(column(i+1)) with lines lt i title legend[i]
