# Call with -e "dir='SPEC_FOLDER'; corners='tt ss_hot ff_cold'; out='FILE.png'".
set terminal pngcairo size 900,420 font ",10" enhanced
set output out
count = words(corners)
detectors = '10p 33p'
folder(i, j) = dir.'/'.word(corners, i).'_cdet_'.word(detectors, j)
file(i, j) = folder(i, j).'/loop_gain.txt'
figure(i, j, name) = real(system(sprintf("sed -n 's/^%s = //p' %s/run.log", name, folder(i, j))))
name(i, j) = sprintf('%s %sF: PM %.1f deg, %.1f MHz', word(corners, i), word(detectors, j), \
    figure(i, j, 'pm_deg'), figure(i, j, 'crossover_mhz'))

set linetype 1 lc rgb '#1f4e9c' lw 2
set linetype 2 lc rgb '#c0392b' lw 2
set linetype 3 lc rgb '#2e8b57' lw 2
set multiplot layout 1,2 title 'Main loop gain of the macro with the extracted core, double injection at GAIN, phase margin and crossover in the key'
set grid
set logscale x
set xrange [1e2:1e9]
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set key noenhanced

# GAIN
set title 'magnitude'
set ylabel 'loop gain (dB)'
set yrange [-40:100]
plot for [i = 1:count] for [j = 1:2] file(i, j) using 1:2 with lines lt i dt j notitle, \
     0 with lines lc rgb '#808080' dt 3 lw 1 notitle

# PHASE
set title 'phase'
set ylabel 'loop phase (deg)'
set yrange [-270:0]
set ytics 45
set key bottom left Left reverse samplen 2
plot for [i = 1:count] for [j = 1:2] file(i, j) using 1:4 with lines lt i dt j title name(i, j), \
     -180 with lines lc rgb '#808080' dt 3 lw 1 notitle
unset multiplot
