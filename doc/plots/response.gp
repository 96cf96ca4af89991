# Low-pass and band-pass responses

set terminal pngcairo size 640,500 font "Sans,9" noenhanced
set output output

# Set the axes
set logscale x
set xrange [1e4:1e7]
set format x "%.0s%c"
set grid xtics mxtics ytics lt 1 lc rgb "#dddddd" lw 0.8
set key outside right top Left reverse samplen 2

set multiplot layout 2,1 margins 0.1,0.72,0.15,0.93 spacing 0,0.06 \
    title "Responses at the calibrated code, filter input current to output current"
set label 1 caption at screen 0.01,0.02 font ",8"

# Plot the gain of both outputs
set ylabel "Gain (dB)"
set yrange [-50:5]
set format x ""
plot for [i=1:words(corners)] sprintf("%s/response_%s.dat", folder, word(corners, i)) \
        using 1:2 with lines lt i lw 1.5 title sprintf("%s, code %s", word(corners, i), word(codes, i)), \
     for [i=1:words(corners)] sprintf("%s/response_%s.dat", folder, word(corners, i)) \
        using 1:4 with lines lt i lw 1.5 dt 2 notitle, \
     keyentry with lines lc "black" dt 1 title "low-pass", \
     keyentry with lines lc "black" dt 2 title "band-pass"

# Plot the phase of the low-pass output
unset label 1
unset key
set ylabel "Low-pass phase (degrees)"
set yrange [*:*]
set ytics 45
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
plot for [i=1:words(corners)] sprintf("%s/response_%s.dat", folder, word(corners, i)) \
        using 1:3 with lines lt i lw 1.5 title word(corners, i)
unset multiplot
