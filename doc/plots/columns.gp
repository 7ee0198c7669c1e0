load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/plots/data/columns.dat'
set output 'doc/plots/columns.png'

set title "Input offset of 1024 columns, real-number model"
set xlabel "column offset at the input (uV)"
set ylabel "columns"
set yrange [0:*]
set style fill solid 0.8 border -1
set key off
plot data using 1:2 with boxes lt 1
