# ------------------------------------------------------------------
# twotone.gp   two-tone third-order intercept at 4 GHz
# ------------------------------------------------------------------

load 'build/datasheet/twotone_labels.gp'
load 'doc/plots/common.gp'
set output 'build/datasheet/twotone.png'

set title "TMA2X2 model, two tones at 4 GHz, third-order intercept" font ",11"
set xlabel "Input power per tone (dBm)"
set ylabel "Output power per tone (dBm)"
set xrange [pin_low - 2:iip3 + 5]
set key top left title legend[1]
set bmargin 4

fundamental(x) = oip3 + (x - iip3)
third(x) = oip3 + 3 * (x - iip3)

set label 1 sprintf("IIP3 %.2f dBm\nOIP3 %.2f dBm", iip3, oip3) at iip3, oip3 offset -1, 1.5 right
set arrow 1 from iip3, graph 0 to iip3, oip3 nohead dt 3 lc rgb "#606060"

plot 'build/datasheet/twotone.dat' using 1:2 with points lt 1 title "fundamental", \
     'build/datasheet/twotone.dat' using 1:3 with points lt 3 title "third-order product", \
     fundamental(x) with lines lt 1 dt 2 lw 1 title "slope 1", \
     third(x) with lines lt 3 dt 2 lw 1 title "slope 3", \
     '+' using (iip3):(oip3) every ::0::0 with points pt 4 ps 1.5 lc rgb "black" title "intercept"
