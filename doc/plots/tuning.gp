# Tuning curves from build/plots/tuning.dat (sealock-bench tuning)
set terminal pngcairo size 640,420 font "sans,10"
set output "doc/plots/tuning.png"
set title "sealock ring: frequency against band and trim code (tt, schematic, blk\\_ring\\_tune)"
set xlabel "band"
set ylabel "frequency (GHz)"
set key left top
set grid
set xrange [-0.5:15.5]
plot "build/plots/tuning.dat" using 1:($2 == 0 ? $3 : 1/0) with linespoints title "trim 0", \
     "" using 1:($2 == 128 ? $3 : 1/0) with linespoints title "trim 128", \
     "" using 1:($2 == 255 ? $3 : 1/0) with linespoints title "trim 255", \
     2.5 with lines dashtype 2 lc "gray" notitle, 4.5 with lines dashtype 2 lc "gray" notitle
