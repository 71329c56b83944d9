# ------------------------------------------------------------------
# group_delay.gp   group delay of S21 at three corners
# ------------------------------------------------------------------

load 'build/datasheet/group_delay_labels.gp'
load 'doc/plots/common.gp'
set output 'build/datasheet/group_delay.png'

set title "TMA2X2 group delay of S21" font ",11"
set xlabel "Frequency (GHz)"
set ylabel "Group delay (ps)"
set xrange [0:8]
set yrange [0:*]
set key top right
set bmargin 4

plot for [i=1:|legend|] 'build/datasheet/group_delay.dat' using 1:(column(i+1)) with lines lt i title legend[i]
