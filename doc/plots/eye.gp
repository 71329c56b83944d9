# ------------------------------------------------------------------
# eye.gp   eye of a 10 Gb/s PRBS7 at rf_out
# ------------------------------------------------------------------

load 'build/datasheet/eye_labels.gp'
load 'doc/plots/common.gp'

# Sixty-three overlaid traces: the indexed-colour png terminal at a
# smaller size keeps the file under the datasheet's size bar, where the
# antialiased one is more than twice its size
set terminal png size 560,350 font "DejaVu Sans,8"
set termoption noenhanced
set output 'build/datasheet/eye.png'

set title "TMA2X2 transistors, 10 Gb/s PRBS7 from 50 ohm into 50 ohm" font ",11"
set xlabel "Time in two bits (ps)"
set ylabel "rf_out (mV)"
set xrange [0:200]
set key top right title legend[1]
set bmargin 4

set label 1 sprintf("opening %.2f of the level\nlevel %.0f mV\ncrossing spread %.1f ps", \
    fraction, level_mv, spread_ps) at 56, 30 left front font ",7"

set arrow 1 from 50, graph 0 to 50, graph 1 nohead dt 3 lc rgb "#606060"
set label 2 "sampling phase" at 50, graph 0.04 offset 0.5, 0 left font ",7"

plot 'build/datasheet/eye.dat' using 1:2 with lines lt 1 title "output"
