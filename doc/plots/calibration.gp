# Code and trim through the calibration

set terminal pngcairo size 640,440 font "Sans,9" noenhanced
set output output

# Set the axes
set grid xtics ytics lt 1 lc rgb "#dddddd" lw 0.8
set key outside right top Left reverse samplen 2
set xrange [0:*]
set autoscale xfixmax
set xtics 10
set multiplot layout 2,1 margins 0.1,0.8,0.15,0.92 spacing 0,0.06 \
    title "Calibration transient, photodiode at 50 µA with its 1 MHz dither tone"
set label 1 caption at screen 0.01,0.02 font ",8"

# Plot the bias code, thinner lines on top where corners agree
set ylabel "Code"
set yrange [-2:65]
set ytics 0,16,64
set format x ""
plot for [i=1:words(corners)] sprintf("%s/calibration_%s.dat", folder, word(corners, i)) \
        using 1:2 with steps lt i lw 1.5 * (words(corners) - i) + 1 title word(corners, i)

# Plot the offset trim
unset label 1
unset key
set ylabel "Trim"
set yrange [-1:*]
set offsets 0, 0, graph 0.1, 0
set ytics autofreq
set format x "%g"
set xlabel "Time from the start of the supply ramp (µs)"
plot for [i=1:words(corners)] sprintf("%s/calibration_%s.dat", folder, word(corners, i)) \
        using 1:3 with steps lt i lw 1.5 * (words(corners) - i) + 1 title word(corners, i)
unset multiplot
