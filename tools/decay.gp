# Call with -e "dir='SPEC_FOLDER'; corners='tt ss_hot ff_cold'; out='FILE.png'".
set terminal pngcairo size 900,420 font ",10" noenhanced
set output out
charge_time = 1e-6                  # s, edge of the charge source
count = words(corners)
file(i, name) = dir.'/'.word(corners, i).'/'.name
figure(i, name) = real(system(sprintf("sed -n 's/^%s = //p' %s", name, file(i, 'run.log'))))

# Baseline from the first sample, peak from the lowest one
array base_small[count]
array peak_small[count]
array base_full[count]
array peak_full[count]
do for [i = 1:count] {
    stats file(i, 'pulse_small.txt') using 2 every ::0::0 nooutput
    base_small[i] = STATS_min
    stats file(i, 'pulse_small.txt') using 2 nooutput
    peak_small[i] = STATS_min
    stats file(i, 'pulse_full.txt') using 2 every ::0::0 nooutput
    base_full[i] = STATS_min
    stats file(i, 'pulse_full.txt') using 2 nooutput
    peak_full[i] = STATS_min
}

set linetype 1 lc rgb '#1f4e9c' lw 2
set linetype 2 lc rgb '#c0392b' lw 2
set linetype 3 lc rgb '#2e8b57' lw 2
set title 'Decay of the macro with the extracted core, 33 pF detector, normalised to each peak, corners in the key'
set grid
set xrange [0:60]
set yrange [-0.05:1.05]
set xlabel 'time after the charge (us)'
set ylabel 'step / peak step'
set key top right

# The 100 fC record ends 40 us after the charge.
plot for [i = 1:count] file(i, 'pulse_small.txt') \
        using (($1 - charge_time)*1e6):(($2 - base_small[i])/(peak_small[i] - base_small[i])) \
        with lines lt i dt 1 title sprintf('%s, 100 fC, %.1f us', word(corners, i), figure(i, 'decay_small_us')), \
     for [i = 1:count] file(i, 'pulse_full.txt') \
        using (($1 - charge_time)*1e6):(($2 - base_full[i])/(peak_full[i] - base_full[i])) \
        with lines lt i dt 2 title sprintf('%s, full scale, %.1f us', word(corners, i), figure(i, 'decay_full_us')), \
     exp(-1) with lines lc rgb '#808080' dt 3 lw 1 title '1/e'
