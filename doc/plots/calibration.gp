# ------------------------------------------------------------------------------
# calibration.gp  Von and code at each turn-on of the search at tt
# ------------------------------------------------------------------------------
# Run from the project's root: gnuplot -e "out='FILE'" doc/plots/calibration.gp
set terminal pngcairo size 640,400 font "sans,9"
set output out
set termoption noenhanced
set datafile commentschars "#"
set title "Calibration at tt, branch bench (reset release at 30 ns)"
set grid
set xlabel "time (ns)"
set ylabel "Von (mV)"
set y2label "code"
set y2range [-0.5:15.5]
set y2tics 1
set ytics nomirror
set key top right
trace = "doc/data/calibration_tt.dat"
plot trace using 1:2 with points pt 7 ps 0.4 title "Von at turn-on", \
     trace using 1:3 axes x1y2 with steps lw 2 title "code", \
     trace using 1:($4 * 15) axes x1y2 with steps dt 2 title "done", \
     75 with lines lc rgb "black" dt 4 title "target"
