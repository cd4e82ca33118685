# ------------------------------------------------------------------------------
# contours.gp  Model load contours of Pout and efficiency at tt
# ------------------------------------------------------------------------------
# Run from the project's root after `make model-contours` has written the
# maps, for example: gnuplot -e "data='build/model'" doc/plots/contours.gp

if (!exists("data")) data = "build/model"

codes   = "00 08 15"
colours = "#1b9e77 #d95f02 #7570b3"
map(duty, code)   = sprintf("%s/contours_d%s_c%s.dat", data, duty, code)
lines(duty, code, figure) = sprintf("%s/contours_%s_d%s_c%s.tab", data, figure, duty, code)

# ---------------------------------------------------------------- contour lines
# Each map's contour lines go to a table first, so that the three codes can be
# drawn in one colour each with a key of their own.
set view map
unset surface
set contour base
do for [duty in "500 350"] {
    do for [code in codes] {
        set cntrparam levels incremental 8, 0.5, 15
        set table lines(duty, code, "pout")
        splot map(duty, code) using 1:2:3 with lines
        unset table
        set cntrparam levels incremental 20, 5, 80
        set table lines(duty, code, "de")
        splot map(duty, code) using 1:2:4 with lines
        unset table
    }
}

# ---------------------------------------------------------------- pictures
set terminal pngcairo size 520,380 font ",9"
set xlabel "Load resistance (ohm)"
set ylabel "Excess reactance (ohm)"
set key outside right top
set grid

do for [duty in "500 350"] {
    set output sprintf("doc/model_contours_pout_d%s.png", duty)
    set title sprintf("Output power (dBm), model at tt, %s%% duty", duty[1:2])
    plot for [i = 1:3] lines(duty, word(codes, i), "pout") using 1:2 with lines \
        linecolor rgb word(colours, i) title sprintf("code %d", word(codes, i) + 0), \
        lines(duty, "08", "pout") every 20::10 using 1:2:(sprintf("%.1f", $3)) with labels \
        font ",7" textcolor rgb word(colours, 2) notitle

    set output sprintf("doc/model_contours_de_d%s.png", duty)
    set title sprintf("Drain efficiency (%%), model at tt, %s%% duty", duty[1:2])
    plot for [i = 1:3] lines(duty, word(codes, i), "de") using 1:2 with lines \
        linecolor rgb word(colours, i) title sprintf("code %d", word(codes, i) + 0), \
        lines(duty, "08", "de") every 20::10 using 1:2:(sprintf("%.0f", $3)) with labels \
        font ",7" textcolor rgb word(colours, 2) notitle
}
unset output
