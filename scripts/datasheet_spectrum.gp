set terminal pngcairo size 640,400 noenhanced font "sans,9"
set output output
set multiplot layout 2,1 title heading
set logscale x
set format x "%.0s%c"
set yrange [-160:10]
set ytics 40
set grid
set key top right
set ylabel "dB re fundamental"

set xlabel ""
plot high using 1:2 with lines linecolor rgb "#1f4e9c" title "range high"

set xlabel "Frequency (Hz)"
plot low using 1:2 with lines linecolor rgb "#c0392b" title "range low"
unset multiplot
