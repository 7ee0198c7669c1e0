load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/model/ptc.dat'
set output 'doc/plots/ptc.png'

set title "Photon transfer curve at the held output, real-number model"
set xlabel "mean held output (V)"
set ylabel "variance (V^2)"
set format y "%.1e"
set key off
plot data using 1:2 with linespoints lt 1
