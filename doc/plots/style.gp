# common plot settings, run from the project root
if (!exists("run")) run = "make plots"
if (!exists("height")) height = 400
set terminal pngcairo size 640,height font "sans,9" noenhanced
set grid lc rgb "#dddddd"
set key top right
set linetype 1 lc rgb "#1f5fa8" lw 1.5 pt 7 ps 0.6
set linetype 2 lc rgb "#2e8b3a" lw 1.5 pt 5 ps 0.6
set linetype 3 lc rgb "#c0392b" lw 1.5 pt 9 ps 0.7
set linetype 4 lc rgb "#555555" lw 1 dt 2
set label 99 run at screen 0.99, screen 0.015 right font ",7"
