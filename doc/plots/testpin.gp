# Test-pin reading against the drain amplitude of one way
set terminal pngcairo size 640,420 font "Sans,9" noenhanced
set output output
colours = "#1f5fa8 #c8321e #2a8a3e #8a4fa8"

set title "Test-pin reading, detector of one way, drawn and extracted"
set grid
set xlabel "Drain amplitude (V)"
set ylabel "Reading above the replica (V)"
set key top left Left reverse
plot data."/testpin.dat" index 0 using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "black" title law, \
    for [i=1:words(runs)] data."/testpin.dat" index i using 1:2 \
        with lines lw 1.2 dt i+1 lc rgb word(colours, i) title word(runs, i)
