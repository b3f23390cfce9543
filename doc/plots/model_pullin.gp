# Tracking filter's pull-in on the loop model (build/plots/model_pullin.txt from sealock-bench model)
set terminal pngcairo size 640,480 font "sans,10"
set output "doc/plots/model_pullin.png"
set multiplot layout 2,1 title "sealock loop model at tt, N = 16: pull-in from 8 and 16 trim codes off\n(tt fit typed in from recorded figures)"
set grid
set xrange [0:256]
set key outside right
set ylabel "trim code"
plot for [i=0:3] "build/plots/model_pullin.txt" using 1:(column(2 + 2*i)) with steps \
     title word("-16 -8 +8 +16", i + 1)
set xlabel "REF cycle"
set ylabel "DIV - strobe (ps)"
set yrange [-300:300]
plot for [i=0:3] "build/plots/model_pullin.txt" using 1:(column(3 + 2*i)) with lines \
     title word("-16 -8 +8 +16", i + 1)
unset multiplot
