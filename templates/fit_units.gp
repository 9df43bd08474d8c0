# The unit terms at V* over temperature of one flavour, a panel per process and a line per term, rendered by plot_fits
set terminal pngcairo noenhanced size {{size}} font 'sans,10'
set output {{png}}

array processes[{{panels}}] = [{{processes}}]
array first_block[{{panels}}] = [{{first_blocks}}]
array block_count[{{panels}}] = [{{block_counts}}]
array titles[{{blocks}}] = [{{titles}}]
array line_types[{{blocks}}] = [{{line_types}}]

set xlabel 'temperature (C)'
set ylabel 'A, A/um^2 or A/um'
set logscale y
set format y '%.0e'
set xrange [{{xlow}}:{{xhigh}}]
set yrange [{{ylow}}:{{yhigh}}]
set grid
set key below horizontal maxcols 2 samplen 1

# gnuplot's own eight line types repeat from the ninth, and pfet_01v8_hvt draws nine terms
set linetype 9 linecolor rgb '#000000' dashtype 2
set linetype 10 linecolor rgb '#a0522d' dashtype 2

# values at or under the floor are bounds, and not drawn
set datafile missing '?'

# A term keeps its line type in every panel, so a panel without it shifts no colours.
set multiplot layout 1,{{panels}} title {{title}}
do for [panel = 1:{{panels}}] {
    set title processes[panel]
    plot for [block = first_block[panel]:first_block[panel] + block_count[panel] - 1] {{data}} index block \
        using 1:2 with linespoints linetype line_types[block + 1] pointtype 7 pointsize 0.6 title titles[block + 1]
}
unset multiplot
