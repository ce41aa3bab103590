set terminal pngcairo size 640,400 noenhanced font "sans,9"
set output output
set title heading
set logscale xy
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Input-referred noise (nV/rtHz)"
set grid
set key top right
set arrow from 5e3, graph 0 to 5e3, graph 1 nohead dashtype 2 linecolor rgb "#555555"
set label "5 kHz" at 5e3, graph 0.95 offset 0.5, 0

plot tt using 1:2 with lines linewidth 2 linecolor rgb "#1f4e9c" title "tt", \
     ss_cold using 1:2 with lines linewidth 2 linecolor rgb "#2e8b57" title "ss_cold", \
     ff_hot using 1:2 with lines linewidth 2 linecolor rgb "#c0392b" title "ff_hot", \
     limit with lines dashtype 2 linecolor rgb "black" title sprintf("limit %g nV/rtHz", limit)
