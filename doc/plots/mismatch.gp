# Mismatch seeds at tt from build/plots/mismatch (make plots-mismatch)
set terminal pngcairo size 640,420 font "sans,10"
set output "doc/plots/mismatch.png"
set multiplot layout 2,1 title "sealock mismatch benches, 30 delvtrand seeds (tt, schematic)"
set grid
set xrange [0.5:30.5]
set xlabel "seed"

set ylabel "DIV - strobe (ps)"
set key left top horizontal
plot "build/plots/mismatch/sampler_seeds.txt" using 1:3 with points pt 9 title "balance after a win", \
     "" using 1:4 with points pt 11 title "after a loss", \
     "" using 1:2 with points pt 7 lc "black" title "offset (midpoint)"

set ylabel "CKOUT duty (%)"
set yrange [45:55]
plot "build/plots/mismatch/buffer_seeds.txt" using 1:2 with points pt 7 title "CKOUT", \
     "" using 1:3 with points pt 6 title "CKBUF (ring)", \
     50 with lines dashtype 2 lc "gray" notitle
unset multiplot
