# Output power and drain efficiency over the band, code 63
set terminal pngcairo size 640,420 font "Sans,9" noenhanced
set output output
colours = "#1f5fa8 #c8321e #2a8a3e"

set multiplot layout 1,2 title "Band at code 63, drawn core extracted"
set grid
set xrange [1.15:2.05]
set xtics 1.2,0.2,2.0
set format x "%.1f"
set xlabel "Carrier (GHz)"
set key bottom left Left reverse

set ylabel "Output power (dBm)"
set yrange [*<14:24<*]
plot for [i=1:words(corners)] data."/band.dat" index i-1 using 1:2 \
        with linespoints lw 1.5 pt 7 ps 0.6 lc rgb word(colours, i) title word(corners, i), \
    17 with lines dt 2 lw 1.5 lc rgb "black" title "limit 17 dBm"

set ylabel "Drain efficiency (%)"
set yrange [0:50<*]
plot for [i=1:words(corners)] data."/band.dat" index i-1 using 1:3 \
        with linespoints lw 1.5 pt 7 ps 0.6 lc rgb word(colours, i) title word(corners, i), \
    25 with lines dt 2 lw 1.5 lc rgb "black" title "limit 25% (1.6 GHz)"
unset multiplot
