load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/plots/data/timing.dat'
set output 'doc/plots/timing.png'

set title "Sequencer outputs: pixel rows in each gain, then an offset and a gain row (RTL in Icarus)"
set xlabel "clock cycle (10 MHz)"
set xrange [0:288]
set yrange [-0.5:22]
set xtics 0,24,288
set mxtics 2
set ytics ("strobe" 0.4, "thi" 2.4, "tlo" 4.4, "p2l" 6.4, "p1l" 8.4, "p2" 10.4, "p1" 12.4, "p1e" 14.4, \
    "rst_b" 16.4, "load" 18.4, "sel" 20.4)
set grid xtics noytics
set key off
set label 1 "high gain" at 24, 21.6 center
set label 2 "low gain" at 72, 21.6 center
set label 3 "dual gain, two slots" at 144, 21.6 center
set label 4 "offset" at 216, 21.6 center
set label 5 "gain" at 264, 21.6 center
set arrow 1 from 48, -0.5 to 48, 22 nohead lt 4
set arrow 2 from 96, -0.5 to 96, 22 nohead lt 4
set arrow 3 from 192, -0.5 to 192, 22 nohead lt 4
set arrow 4 from 240, -0.5 to 240, 22 nohead lt 4

plot for [signal = 2:12] data using 1:(column(signal) * 0.8 + 2 * (12 - signal)) with steps lt 1
