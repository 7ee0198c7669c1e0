load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/model/ptc.dat'
set output 'doc/plots/ptc.png'

set title "Photon transfer curve of dual rows at the held output, real-number model at tt"
set xlabel "mean held output (V)"
set ylabel "variance (V^2)"
set format y "%.1e"
set key top right
# the model has no output clip, so high-gain levels past full scale fall outside the span and are not drawn
set xrange [0.3:1.25]
plot data index 0 using 1:2 with linespoints lt 1 title "high gain", \
     data index 1 using 1:2 with linespoints lt 3 title "low gain"
