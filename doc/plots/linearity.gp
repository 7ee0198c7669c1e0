height = 480
load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/plots/data/linearity'
set output 'doc/plots/linearity.png'

set multiplot layout 2,1 title "Held output against column step, linearity bench (extracted leaves)"

set lmargin 10
set ylabel "out (V)"
set xrange [-0.01:0.21]
set format x ""
set key bottom left
plot data.'_tt.dat' using 1:2 with points lt 1 title "tt", \
     '' using 1:3 with lines lt 4 title "best-fit line"

unset label 99
set format x "%g"
set xlabel "column step, reset minus signal (V)"
set ylabel "deviation (% of 0.8 V)"
set yrange [-0.01:0.01]
set key bottom right
plot data.'_tt.dat' using 1:4 with linespoints lt 1 title "tt", \
     data.'_slow_cold.dat' using 1:4 with linespoints lt 2 title "slow_cold", \
     data.'_fast_hot.dat' using 1:4 with linespoints lt 3 title "fast_hot"

unset multiplot
