# Pulse testbench at tt: OUT against its quiescent level for 100 fC and a full-scale charge.
# Call with -e "dir='RUN_FOLDER'; out='FILE.png'".
set terminal pngcairo size 900,420 font ",10"
set output out
small = dir.'/pulse_small.txt'
full = dir.'/pulse_full.txt'
stats small using 2 every ::0::0 nooutput
base_small = STATS_min
stats full using 2 every ::0::0 nooutput
base_full = STATS_min

set multiplot layout 1,2
set grid
set xlabel 'time (us)'
set ylabel 'OUT - quiescent (V)'
set key top right

# RISE
set title 'Rise'
set xrange [0.95:1.25]
plot small using ($1*1e6):($2-base_small)*8 with lines lw 2 title '100 fC, x8', \
     full using ($1*1e6):($2-base_full) with lines lw 2 title 'full scale'

# DECAY
set title 'Decay'
set xrange [0:60]
plot small using ($1*1e6):($2-base_small)*8 with lines lw 2 title '100 fC, x8', \
     full using ($1*1e6):($2-base_full) with lines lw 2 title 'full scale'
unset multiplot
