# Dark offset of the mismatch samples

set terminal pngcairo size 640,560 font "Sans,9" noenhanced
set output output

# Set the axes
set grid xtics ytics lt 1 lc rgb "#dddddd" lw 0.8
set key outside right top Left reverse samplen 1 box lc "#bbbbbb"
set xrange [0.5:count + 0.5]
set xtics 5
set mxtics 5
set multiplot layout 3,1 margins 0.11,0.76,0.12,0.93 spacing 0,0.05 \
    title sprintf("Dark offset of %s mismatch samples at tt", count)
set label 1 caption at screen 0.01,0.02 font ",8"
data = sprintf("%s/offset_tt.dat", folder)

# Plot the offset before the trim
set ylabel "Raw offset at code 32,\nat the photodiode (uA)"
set format x ""
plot data using 1:2 with points lt 1 pt 7 ps 0.8 title "untrimmed"

# Plot the offset after the trim
unset label 1
set ylabel "Trimmed offset,\nat ilp (uA)"
set yrange [-0.6:0.6]
plot data using 1:3 with points lt 2 pt 7 ps 0.8 title "calibrated", \
     0.5 with lines lc "black" dt 2 title "3σ limit", -0.5 with lines lc "black" dt 2 notitle

# Plot the readings after the zero read
set ylabel "Reading error after the\nzero read, at the photodiode (uA)"
set yrange [-1.1:1.1]
set format x "%g"
set xlabel "Sample"
plot data using 1:4 with points lt 3 pt 7 ps 0.8 title "1 uA", \
     data using 1:5 with points lt 4 pt 5 ps 0.8 title "5 uA", \
     1 with lines lc "black" dt 2 title "3σ limit", -1 with lines lc "black" dt 2 notitle
unset multiplot
