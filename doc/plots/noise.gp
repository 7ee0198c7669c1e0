load 'doc/plots/style.gp'
if (!exists("data")) data = 'build/plots/data/noise.dat'
set output 'doc/plots/noise.png'

set title "Read noise at the column input, noise bench estimate (extracted leaves)"
set ylabel "uV rms"
set yrange [0:*]
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set xtics scale 0
set grid noxtics ytics
set key top left
set label 1 "pixel reset kTC not included" at graph 0.02, graph 0.78 font ",8"
plot data using 2:xtic(1) lt 1 title "tt", \
     '' using 3 lt 2 title "slow_cold", \
     '' using 4 lt 3 title "fast_hot"
