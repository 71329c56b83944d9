# ------------------------------------------------------------------
# supply.gp   gain at 4 GHz against supply, code held
# ------------------------------------------------------------------

load 'build/datasheet/supply_labels.gp'
load 'doc/plots/common.gp'
set output 'build/datasheet/supply.png'

set title "TMA2X2 S21 at 4 GHz against supply, code of the 1.2 V trim" font ",11"
set xlabel "VDD (V)"
set ylabel "|S21| at 4 GHz (dB)"
set xrange [1.13:1.27]
set xtics 0.03
set yrange [11:13]
set ytics 0.25
set key bottom right
set bmargin 4

plot 'build/datasheet/supply.dat' using 1:2 with linespoints lt 1 title legend[1]
