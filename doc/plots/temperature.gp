# ------------------------------------------------------------------
# temperature.gp   gain at 4 GHz against temperature, code held
# ------------------------------------------------------------------

load 'build/datasheet/temperature_labels.gp'
load 'doc/plots/common.gp'
set output 'build/datasheet/temperature.png'

set title "TMA2X2 S21 at 4 GHz against temperature, code of the 27 C trim" font ",11"
set xlabel "Temperature (C)"
set ylabel "|S21| at 4 GHz (dB)"
set xrange [-50:95]
set yrange [11:13]
set ytics 0.25
set key bottom right
set bmargin 4

plot 'build/datasheet/temperature.dat' using 1:2 with linespoints lt 1 title legend[1]
