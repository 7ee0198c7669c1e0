load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/plots/data/timing.dat'
set output 'doc/plots/timing.png'

set title "Sequencer outputs over a pixel row, an offset row and a gain row (RTL in Icarus)"
set xlabel "clock cycle (10 MHz)"
set xrange [0:144]
set yrange [-0.5:16]
set xtics 0,12,144
set mxtics 2
set ytics ("thi" 0.4, "tlo" 2.4, "p2" 4.4, "p1" 6.4, "p1e" 8.4, "rst_b" 10.4, "load" 12.4, "sel" 14.4)
set grid xtics noytics
set key off
set label 1 "pixel row" at 24, 15.6 center
set label 2 "offset row" at 72, 15.6 center
set label 3 "gain row" at 120, 15.6 center
set arrow 1 from 48, -0.5 to 48, 16 nohead lt 4
set arrow 2 from 96, -0.5 to 96, 16 nohead lt 4

plot for [signal = 2:9] data using 1:(column(signal) * 0.8 + 2 * (9 - signal)) with steps lt 1
