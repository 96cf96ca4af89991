# Input-referred noise density

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output output

# Set the axes
set title sprintf("Input-referred noise at code %s, photodiode at 25 µA, %s µA rms from 1 kHz to 1 MHz", code, rms)
set logscale xy
set xrange [10:1e6]
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Noise current density at the photodiode (nA/√Hz)"
set grid xtics mxtics ytics mytics lt 1 lc rgb "#dddddd" lw 0.8
set key top right
set bmargin 5
set label 1 caption at screen 0.01,0.02 font ",8"

# Shade the band of the rms figure
set object 1 rect from 1e3, graph 0 to 1e6, graph 1 fc rgb "#eef2fb" fs solid noborder behind
set label 2 "band of the rms figure" at 3e4, graph 0.93 center textcolor rgb "#6070a0"

# Plot the density
plot sprintf("%s/noise_tt.dat", folder) using 1:2 with lines lt 1 lw 1.5 title "tt"
