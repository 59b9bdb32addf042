# Call with -e "dir='SPEC_FOLDER'; corners='tt ss_hot ff_cold'; out='FILE.png'".
set terminal pngcairo size 900,420 font ",10" noenhanced
set output out
full_scale = 0.8                    # V, as in tools/inl.tcl
count = words(corners)
file(i) = dir.'/'.word(corners, i).'/linearity.txt'

# Least-squares line and worst deviation per corner
array slope[count]
array intercept[count]
array worst[count]
do for [i = 1:count] {
    stats file(i) skip 1 using 1:2 nooutput
    slope[i] = STATS_slope
    intercept[i] = STATS_intercept
    stats file(i) skip 1 using (abs($2 - slope[i]*$1 - intercept[i])) nooutput
    worst[i] = STATS_max/full_scale*100
}

set linetype 1 lc rgb '#1f4e9c' lw 2 pt 7 ps 0.8
set linetype 2 lc rgb '#c0392b' lw 2 pt 7 ps 0.8
set linetype 3 lc rgb '#2e8b57' lw 2 pt 7 ps 0.8
set title 'INL of the macro with the extracted core, step into 100 ohm against the least-squares line, corners in the key'
set grid
set xlabel 'charge (fC)'
set ylabel 'deviation (% of 0.8 V)'
set key top left
set xrange [0:*]

plot for [i = 1:count] file(i) skip 1 \
    using 1:(($2 - slope[i]*$1 - intercept[i])/full_scale*100) with linespoints lt i \
    title sprintf('%s, INL %.3f %%', word(corners, i), worst[i]), \
    0 with lines lc rgb '#808080' dt 3 lw 1 notitle
