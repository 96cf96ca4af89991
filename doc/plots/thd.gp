# Low-pass output spectrum

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output output

# Set the axes
set title sprintf("Low-pass output spectrum at code %s, photodiode 0 to 50 µA at 100 kHz, THD %s dB", code, thd)
set xlabel "Frequency (kHz)"
set ylabel "Amplitude against the fundamental (dB)"
set xrange [0:1120]
set xtics 0,100
set yrange [-140:10]
set ytics 20
set grid xtics ytics lt 1 lc rgb "#dddddd" lw 0.8
set bmargin 5
set label 1 caption at screen 0.01,0.02 font ",8"

# Plot the fundamental and its harmonics up from the floor
# The bins between the harmonics lie below the floor, because the last
# periods of the record repeat exactly.
floor = -140
data = sprintf("%s/thd_tt.dat", folder)
plot data every 5::4 using 1:(floor):(0):($2 - floor) with vectors nohead lt 1 lw 2 notitle, \
     data every 5::4 using 1:2 with points lt 1 pt 7 ps 0.8 notitle
