# Call with -e "dir='SPEC_FOLDER'; corners='tt ss_hot ff_cold'; out='FILE.png'".
set terminal pngcairo size 900,420 font ",10" noenhanced
set output out
full_scale = 0.8                    # V, as in tools/inl.tcl
count = words(corners)
stage(i) = dir.'/'.word(corners, i).'/stage_near.txt'
model(i) = dir.'/'.word(corners, i).'/linearity_model.txt'
transistor(i) = dir.'/'.word(corners, i).'/linearity_transistor.txt'

# Least-squares lines of both linearity runs per corner
array model_slope[count]
array model_intercept[count]
array transistor_slope[count]
array transistor_intercept[count]
do for [i = 1:count] {
    stats model(i) skip 1 using 1:2 nooutput
    model_slope[i] = STATS_slope
    model_intercept[i] = STATS_intercept
    stats transistor(i) skip 1 using 1:2 nooutput
    transistor_slope[i] = STATS_slope
    transistor_intercept[i] = STATS_intercept
}

set linetype 1 lc rgb '#1f4e9c' lw 2 pt 7 ps 0.7
set linetype 2 lc rgb '#c0392b' lw 2 pt 7 ps 0.7
set linetype 3 lc rgb '#2e8b57' lw 2 pt 7 ps 0.7
set multiplot layout 1,2 title 'Macro with the extracted core and its fitted model, corners in the key'
set grid

# OUTPUT STAGE
set title 'Output stage, GAIN to OUT into 100 ohm at the quiescent rail'
set xlabel 'GAIN (V)'
set ylabel 'OUT (V)'
set key top left
plot for [i = 1:count] stage(i) skip 1 using 2:3 with lines lt i title word(corners, i)

# INL
set title 'INL against the least-squares line'
set xlabel 'charge (fC)'
set ylabel 'deviation (% of 0.8 V)'
set key bottom left
set xrange [0:*]
plot for [i = 1:count] transistor(i) skip 1 \
         using 1:(($2 - transistor_slope[i]*$1 - transistor_intercept[i])/full_scale*100) \
         with points lt i title word(corners, i).' transistors', \
     for [i = 1:count] model(i) skip 1 \
         using 1:(($2 - model_slope[i]*$1 - model_intercept[i])/full_scale*100) \
         with lines lt i title word(corners, i).' model'
unset multiplot
