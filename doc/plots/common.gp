# ------------------------------------------------------------------
# common.gp   terminal and style shared by the datasheet plots
# ------------------------------------------------------------------

set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.0
set termoption noenhanced
set grid lc rgb "#d0d0d0"
set key box opaque samplen 2.5 spacing 1.1 font ",8"

# Corner colours, the same in every plot
set linetype 1 lc rgb "#1f5fa8" lw 1.3 pt 7 ps 0.6
set linetype 2 lc rgb "#2e8b3e" lw 1.3 pt 5 ps 0.6
set linetype 3 lc rgb "#c0392b" lw 1.3 pt 9 ps 0.7

# Run named at the foot of every picture
set label 99 caption at screen 0.99, 0.015 right font ",7" tc rgb "#606060"
