height = 560
load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/plots/data/noise.dat'
if (!exists("totals")) totals = 'build/plots/data/noise_totals.dat'
set output 'doc/plots/noise.png'

set multiplot layout 2,1 title "Read noise at the column input, noise bench estimate (extracted leaves)"

set ylabel "uV rms"
set yrange [0:*]
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set xtics scale 0
set grid noxtics ytics
set key top left
set title "parts of the high gain" font ",9"
set label 1 "pixel reset kTC not included" at graph 0.02, graph 0.7 font ",8"
plot data using 2:xtic(1) lt 1 title "tt", \
     '' using 3 lt 2 title "slow_cold", \
     '' using 4 lt 3 title "fast_hot"

unset label 1
unset label 99
set title "total in each gain mode" font ",9"
set yrange [0:300]
set key top left horizontal
plot totals using 2:xtic(1) lt 1 title "tt", \
     '' using 3 lt 2 title "slow_cold", \
     '' using 4 lt 3 title "fast_hot", \
     250 with lines lt 4 title "limit"

unset multiplot
