# Lock transient from the loop bench's trace (build/bench/tt/loop/trace.txt, or gnuplot -e "trace='FILE'")
if (!exists("trace")) trace = "build/bench/tt/loop/trace.txt"
set terminal pngcairo size 640,480 font "sans,10"
set output "doc/plots/lock.png"
set multiplot layout 2,1 title "sealock transistor loop at tt: +20 ps REF step at 33 ns (cycle 8 of 28) (sealock-bench loop)"
set grid
set ylabel "DIV - strobe (ps)"
set xrange [0:113]
set yrange [-50:30]
plot trace using 1:4 with linespoints pt 7 ps 0.5 notitle
set xlabel "time (ns)"
set ylabel "trim code"
set autoscale y
set offsets 0, 0, 1, 1
plot trace using 1:2 with steps notitle
unset multiplot
