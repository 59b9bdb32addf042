# Call with -e "dir='SPEC_FOLDER'; corners='tt ss_hot ff_cold'; out='FILE.png'".
set terminal pngcairo size 900,420 font ",10" noenhanced
set output out
count = words(corners)
file(i) = dir.'/'.word(corners, i).'/enc_shaping.txt'

set linetype 1 lc rgb '#1f4e9c' lw 2 pt 7 ps 0.8
set linetype 2 lc rgb '#c0392b' lw 2 pt 7 ps 0.8
set linetype 3 lc rgb '#2e8b57' lw 2 pt 7 ps 0.8
set title 'ENC of the macro with the extracted core against CR-RC shaping time, 33 pF detector, corners in the key'
set grid
set logscale x
set xrange [0.45:4.4]
set xtics (0.5, 0.7, 1, 1.4, 2, 2.8, 4)
set xlabel 'CR-RC time constant (us)'
set ylabel 'ENC (e- rms)'
set key top left
set arrow from 1, graph 0 to 1, graph 1 nohead lc rgb '#808080' dt 3
set label 'sign-off shaping' at 1, graph 0.95 offset 0.5, 0 left textcolor rgb '#808080'

plot for [i = 1:count] file(i) skip 1 using 1:2 with linespoints lt i title word(corners, i)
