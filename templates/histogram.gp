# Shipped over measured leakage of one corner and netlist, rendered by plot_histogram
set terminal pngcairo noenhanced size 640,400 font 'sans,10'
set output {{png}}

set title {{title}}
set xlabel 'log10(shipped / measured)'
set ylabel 'state values'
set xrange [{{xlow}}:{{xhigh}}]
set yrange [0:*]
set grid ytics
set key off

# ratio 1
set arrow from 0, graph 0 to 0, graph 1 nohead front dashtype 2 linecolor rgb '#606060'

set boxwidth {{width}} absolute
set style fill solid 0.6 border rgb '#203050'
plot {{data}} using 1:2 with boxes linecolor rgb '#3a6ea5'
