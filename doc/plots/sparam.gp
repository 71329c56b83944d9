# ------------------------------------------------------------------
# sparam.gp   S21, S11 and S22 at three corners
# ------------------------------------------------------------------

load 'build/datasheet/sparam_labels.gp'
load 'doc/plots/common.gp'
set output 'build/datasheet/sparam.png'

data = 'build/datasheet/sparam_'
set xrange [0:20]
set xtics 2
set lmargin at screen 0.1
set rmargin at screen 0.97

set multiplot title "TMA2X2 S-parameters after trim" font ",11"

# ------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------

set format x ""
set tmargin at screen 0.90
set bmargin at screen 0.54
set ylabel "|S21| (dB)"
set yrange [-15:16]
set key bottom left
set ytics -10, 5, 15
plot for [i=1:|legend|] data.'s21.dat' using 1:(column(i+1)) with lines lt i title legend[i]

# ------------------------------------------------------------------
# Match
# ------------------------------------------------------------------

set format x "%g"
set xlabel "Frequency (GHz)"
set tmargin at screen 0.52
set bmargin at screen 0.15
set ylabel "|S11|, |S22| (dB)"
set yrange [-40:0]
set ytics -40, 10, 0
set key bottom right
plot for [i=1:|legend|] data.'s11.dat' using 1:(column(i+1)) with lines lt i notitle, \
     for [i=1:|legend|] data.'s22.dat' using 1:(column(i+1)) with lines lt i dt 2 notitle, \
     NaN with lines lc rgb "black" title "|S11|", \
     NaN with lines lc rgb "black" dt 2 title "|S22|"

unset multiplot
