set terminal pngcairo size 640,400 noenhanced font "sans,9"
set output output
set title heading
set logscale x
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set yrange [-20:90]
set grid
set key top left

plot high using 1:5 with lines linewidth 2 linecolor rgb "#1f4e9c" title "chain, range high", \
     low using 1:5 with lines linewidth 2 linecolor rgb "#c0392b" title "chain, range low", \
     high using 1:2 with lines dashtype 2 linecolor rgb "#555555" title "front end", \
     high using 1:3 with lines dashtype 3 linecolor rgb "#1f4e9c" title "VGA, range high", \
     low using 1:3 with lines dashtype 3 linecolor rgb "#c0392b" title "VGA, range low", \
     high using 1:4 with lines dashtype 4 linecolor rgb "#2e8b57" title "low-pass"
