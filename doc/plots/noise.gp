# Random-jitter estimate from the noise bench at ss_cold (build/bench/ss_cold/noise.dat and noise_isf.dat)
set terminal pngcairo size 640,720 font "sans,10" noenhanced
set output "doc/plots/noise.png"
set multiplot layout 2,1 title "sealock noise estimate at ss_cold, 4 GHz (sealock-bench noise, schematic)"
set grid
set logscale x
set xrange [1e6:1.25e8]
set format x "%.0s%cHz"
set xlabel "offset frequency"
set ylabel "phase noise (dBc/Hz)"
set key top right
plot "build/bench/ss_cold/noise.dat" using 1:2 with lines dt 2 lw 2 title "ring devices, free-running", \
     "" using 1:3 with lines dt 2 lw 2 title "bias and DAC chain, free-running", \
     "" using 1:4 with lines lw 2 title "ring devices, injected", \
     "" using 1:5 with lines lw 2 title "bias and DAC chain, injected", \
     "" using 1:9 with lines lw 3 lc rgb "black" title "total, injected"
unset logscale x
set format x "%g"
set xlabel "phase (periods after n3 falls)"
set ylabel "edge delay per charge (ps/fC)"
set xrange [0:1]
set key outside right
plot for [node=1:5] "build/bench/ss_cold/noise_isf.dat" using 2:($1 == node ? $3 : 1/0) with linespoints pt 7 ps 0.7 title sprintf("n%d", node)
unset multiplot
