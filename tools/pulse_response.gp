# Call with -e "dir='SPEC_FOLDER'; corners='tt ss_hot ff_cold'; out='FILE.png'".
set terminal pngcairo size 900,420 font ",10" noenhanced
set output out
charge_time = 1e-6                  # s, edge of the charge source
count = words(corners)
file(i, name) = dir.'/'.word(corners, i).'/'.name
figure(i, name) = real(system(sprintf("sed -n 's/^%s = //p' %s", name, file(i, 'run.log'))))

array base_small[count]
array base_full[count]
do for [i = 1:count] {
    stats file(i, 'pulse_small.txt') using 2 every ::0::0 nooutput
    base_small[i] = STATS_min
    stats file(i, 'pulse_full.txt') using 2 every ::0::0 nooutput
    base_full[i] = STATS_min
}

set linetype 1 lc rgb '#1f4e9c' lw 2
set linetype 2 lc rgb '#c0392b' lw 2
set linetype 3 lc rgb '#2e8b57' lw 2
set multiplot layout 1,2 title 'Pulse response of the macro with the extracted core, 33 pF detector, corners in the key'
set grid
set xrange [-10:100]
set xlabel 'time after the charge (ns)'
set key top right

# 100 FC
set title '100 fC'
set ylabel 'OUT - quiescent (mV)'
plot for [i = 1:count] file(i, 'pulse_small.txt') \
    using (($1 - charge_time)*1e9):(($2 - base_small[i])*1e3) with lines lt i \
    title sprintf('%s, rise %.1f ns', word(corners, i), figure(i, 'rise_small_ns'))

# FULL SCALE
set title 'full scale (0.8 V step)'
set ylabel 'OUT - quiescent (V)'
plot for [i = 1:count] file(i, 'pulse_full.txt') \
    using (($1 - charge_time)*1e9):($2 - base_full[i]) with lines lt i \
    title sprintf('%s, rise %.1f ns', word(corners, i), figure(i, 'rise_full_ns'))
unset multiplot
