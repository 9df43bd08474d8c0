# fT's error over temperature of one flavour, a line per process, rendered by plot_fits
set terminal pngcairo noenhanced size 640,400 font 'sans,10'
set output {{png}}

array processes[{{lines}}] = [{{processes}}]

set title {{title}}
set xlabel 'temperature (C)'
set ylabel 'fT model over measured less one (%)'
set grid
set key outside right top samplen 2

# no error
set arrow from graph 0, first 0 to graph 1, first 0 nohead back dashtype 2 linecolor rgb '#606060'

plot for [line = 1:{{lines}}] {{data}} index line - 1 using 1:2 with linespoints pointtype 7 pointsize 0.7 title processes[line]
