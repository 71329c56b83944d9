# ------------------------------------------------------------------
# codes.gp   gain at 4 GHz against trim code
# ------------------------------------------------------------------

load 'build/datasheet/codes_labels.gp'
load 'doc/plots/common.gp'
set output 'build/datasheet/codes.png'

set title "TMA2X2 S21 at 4 GHz against trim code" font ",11"
set xlabel "Trim code"
set ylabel "|S21| at 4 GHz (dB)"
set xrange [-0.5:15.5]
set xtics 1
set key bottom right
set bmargin 4

plot for [i=1:|legend|] 'build/datasheet/codes.dat' using 1:(column(i+1)) with linespoints lt i title legend[i], \
     'build/datasheet/codes_chosen.dat' using 1:2 with points pt 6 ps 2 lc rgb "black" title "chosen code"
