set terminal pngcairo size 640,400 noenhanced font "sans,9"
set output output
set title heading
set xlabel "Time (ms)"
set ylabel "Differential output (V)"
set y2label "Differential input (uV)"
set yrange [-0.6:0.6]
set y2range [-60:60]
set ytics nomirror
set y2tics
set grid
set key bottom left

plot record using 1:2 axes x1y1 with lines linecolor rgb "#1f4e9c" title "output", \
     record using 1:3 axes x1y2 with lines linewidth 2 dashtype 2 linecolor rgb "#c0392b" title "input"
