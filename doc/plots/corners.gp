# ------------------------------------------------------------------------------
# corners.gp  Pout, efficiency and Von against code at every corner
# ------------------------------------------------------------------------------
# Run from the project's root: gnuplot -e "out='FILE'" doc/plots/corners.gp
set terminal pngcairo size 640,720 font "sans,9"
set output out
set termoption noenhanced
set datafile commentschars "#"
set multiplot layout 3,1 title "Code sweep at 50% duty, extracted core (make code-sweep CORNER=<corner> DUTIES=\"50 35\")"
set grid
set xrange [-0.5:15.5]
set xtics 1
set key outside right
corners = "tt slow_hot slow_cold fast_hot fast_cold"
file(name) = sprintf("doc/data/code_sweep_%s.dat", name)

# index 1 is 50% duty
set ylabel "Pout (dBm)"
plot for [name in corners] file(name) index 1 using 1:3 with linespoints title name
set ylabel "Drain efficiency (%)"
plot for [name in corners] file(name) index 1 using 1:4 with linespoints title name
set ylabel "Von (mV)"
set xlabel "code"
plot for [name in corners] file(name) index 1 using 1:2 with linespoints title name, \
     75 with lines lc rgb "black" dt 4 title "target"
unset multiplot
