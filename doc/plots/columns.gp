height = 560
load 'doc/plots/style.gp'
if (!exists("high")) high = 'build/plots/data/columns_high.dat'
if (!exists("low")) low = 'build/plots/data/columns_low.dat'
set output 'doc/plots/columns.png'

set multiplot layout 2,1 title "Measured input offset of 1024 columns over 2000 dual test-row pairs, real-number model at tt"

set ylabel "columns"
set yrange [0:*]
set style fill solid 0.8 border -1
set key top right
plot high using 1:2 with boxes lt 1 title "high gain"

unset label 99
set xlabel "column offset at the input (uV)"
plot low using 1:2 with boxes lt 3 title "low gain"

unset multiplot
