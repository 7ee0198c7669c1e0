height = 480
load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/plots/data/settling'
set output 'doc/plots/settling.png'

# 0.1 % of the 0.8 V span
band = 0.8

set multiplot layout 2,1 title "Gain row settling into 2 pF in each gain, testlevel benches (extracted leaves)"

set lmargin 10
set ylabel "out (V)"
set format x ""
set xrange [0:1500]
set arrow 1 from 200, graph 0 to 200, graph 1 nohead lt 4
set arrow 2 from 1200, graph 0 to 1200, graph 1 nohead lt 4
set key top right maxrows 3
plot data.'_high_tt.dat' using 1:2 with lines lt 1 title "high, tt", \
     data.'_high_slow_cold.dat' using 1:2 with lines lt 2 title "high, slow_cold", \
     data.'_high_fast_hot.dat' using 1:2 with lines lt 3 title "high, fast_hot", \
     data.'_low_tt.dat' using 1:2 with lines lt 1 dt 2 title "low, tt", \
     data.'_low_slow_cold.dat' using 1:2 with lines lt 2 dt 2 title "low, slow_cold", \
     data.'_low_fast_hot.dat' using 1:2 with lines lt 3 dt 2 title "low, fast_hot"

unset label 99
set format x "%g"
set xlabel "time after p2 rises (ns)"
set label 1 "thi rises" at 210, graph 0.92
set label 2 "1 us after thi" at 1190, graph 0.92 right
set ylabel "out minus held value (mV)"
set yrange [-4:4]
set key bottom right
plot data.'_high_tt.dat' using 1:3 with lines lt 1 notitle, \
     data.'_high_slow_cold.dat' using 1:3 with lines lt 2 notitle, \
     data.'_high_fast_hot.dat' using 1:3 with lines lt 3 notitle, \
     data.'_low_tt.dat' using 1:3 with lines lt 1 dt 2 notitle, \
     data.'_low_slow_cold.dat' using 1:3 with lines lt 2 dt 2 notitle, \
     data.'_low_fast_hot.dat' using 1:3 with lines lt 3 dt 2 notitle, \
     band with lines lt 4 title "0.1 % band", \
     -band with lines lt 4 notitle

unset multiplot
