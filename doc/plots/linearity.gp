height = 480
load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/plots/data/linearity'
set output 'doc/plots/linearity.png'

set multiplot layout 2,1 title "Held output against column step in each gain, linearity benches (extracted leaves)"

set lmargin 10
set ylabel "out (V)"
set xrange [-0.01:0.52]
set format x ""
set key bottom left
plot data.'_high_tt.dat' using 1:2 with points lt 1 title "high gain, tt", \
     '' using 1:3 with lines lt 4 title "best-fit lines", \
     data.'_low_tt.dat' using 1:2 with points lt 3 title "low gain, tt", \
     '' using 1:3 with lines lt 4 notitle

unset label 99
set format x "%g"
set xlabel "column step, reset minus signal (V)"
set ylabel "deviation (% of 0.8 V)"
set yrange [-0.01:0.01]
set key bottom right maxrows 3
plot data.'_high_tt.dat' using 1:4 with linespoints lt 1 title "high, tt", \
     data.'_high_slow_cold.dat' using 1:4 with linespoints lt 2 title "high, slow_cold", \
     data.'_high_fast_hot.dat' using 1:4 with linespoints lt 3 title "high, fast_hot", \
     data.'_low_tt.dat' using 1:4 with linespoints lt 1 dt 2 title "low, tt", \
     data.'_low_slow_cold.dat' using 1:4 with linespoints lt 2 dt 2 title "low, slow_cold", \
     data.'_low_fast_hot.dat' using 1:4 with linespoints lt 3 dt 2 title "low, fast_hot"

unset multiplot
