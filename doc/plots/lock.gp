# Lock transient from the loop bench's trace (build/bench/tt/loop/trace.txt, or gnuplot -e "trace='FILE'"):
# columns cycle, REF fall (ns), trim, EARLY, DIV minus REFB (ps); "run" names the run in the title
if (!exists("trace")) trace = "build/bench/tt/loop/trace.txt"
if (!exists("run")) run = "sealock-bench loop --corner tt"
set terminal pngcairo size 640,480 font "sans,10"
set output "doc/plots/lock.png"
set multiplot layout 2,1 title sprintf("sealock transistor loop at tt: REF +20 ps at cycle 6, back at 14\n(%s)", run)
set grid
set ylabel "DIV - REFB (ps)"
set xrange [0:90]
plot trace using 2:5 with linespoints pt 7 ps 0.5 notitle
set xlabel "REF fall (ns)"
set ylabel "trim code"
set autoscale y
set offsets 0, 0, 1, 1
plot trace using 2:3 with steps notitle
unset multiplot
