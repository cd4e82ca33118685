# ------------------------------------------------------------------------------
# code_sweep.gp  Pout, efficiency and Von against code at tt
# ------------------------------------------------------------------------------
# Run from the project's root: gnuplot -e "out='FILE'" doc/plots/code_sweep.gp
set terminal pngcairo size 640,720 font "sans,9"
set output out
set termoption noenhanced
set datafile commentschars "#"
set multiplot layout 3,1 title "Code sweep at tt, extracted core (make code-sweep CORNER=tt DUTIES=\"50 35\")"
set grid
set xrange [-0.5:15.5]
set xtics 1
set key outside right

# transistors: index 0 is 35%, index 1 is 50%; model: same order
transistors = "doc/data/code_sweep_tt.dat"
model       = "doc/data/model_code_sweep_tt.dat"
half        = "#1f5fbf"
short       = "#d95f02"

set ylabel "Pout (dBm)"
plot transistors index 1 using 1:3 with linespoints pt 7 lc rgb half title "50%", \
     transistors index 0 using 1:3 with linespoints pt 5 lc rgb short title "35%", \
     model index 1 using 1:3 with lines dt 2 lc rgb half title "model 50%", \
     model index 0 using 1:3 with lines dt 2 lc rgb short title "model 35%"

set ylabel "Drain efficiency (%)"
plot transistors index 1 using 1:4 with linespoints pt 7 lc rgb half title "50%", \
     transistors index 0 using 1:4 with linespoints pt 5 lc rgb short title "35%", \
     model index 1 using 1:4 with lines dt 2 lc rgb half title "model 50%", \
     model index 0 using 1:4 with lines dt 2 lc rgb short title "model 35%"

set ylabel "Von (mV)"
set xlabel "code"
plot transistors index 1 using 1:2 with linespoints pt 7 lc rgb half title "50%", \
     transistors index 0 using 1:2 with linespoints pt 5 lc rgb short title "35%", \
     model index 1 using 1:2 with lines dt 2 lc rgb half title "model 50%", \
     model index 0 using 1:2 with lines dt 2 lc rgb short title "model 35%", \
     75 with lines lc rgb "black" dt 4 title "target"
unset multiplot
