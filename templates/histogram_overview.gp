# Shipped over measured leakage of every corner, plain and extracted, rendered by plot_overview
set terminal pngcairo noenhanced size {{size}} font 'sans,9'
set output {{png}}

array corners[{{panels}}] = [{{corners}}]
array plain_titles[{{panels}}] = [{{plain_titles}}]
array extracted_titles[{{panels}}] = [{{extracted_titles}}]

set xrange [{{xlow}}:{{xhigh}}]
set yrange [0:*]
set grid ytics
set key top right samplen 1
# headroom for the key
set offsets 0, 0, graph 0.45, 0
set arrow from 0, graph 0 to 0, graph 1 nohead front dashtype 2 linecolor rgb '#606060'
set boxwidth {{width}} absolute
set style fill transparent solid 0.45 noborder

set multiplot layout {{rows}},{{columns}} title 'log10(shipped / measured) per state value, bins of {{width}} decades'
do for [panel = 1:{{panels}}] {
    set title corners[panel]
    plot {{data}} index 2 * (panel - 1) using 1:2 with boxes linecolor rgb '#3a6ea5' title plain_titles[panel], \
         {{data}} index 2 * (panel - 1) + 1 using 1:2 with boxes linecolor rgb '#c0502a' title extracted_titles[panel]
}
unset multiplot
