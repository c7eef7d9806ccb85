# Output amplitude and phase against the code: model steps, transistor points
set terminal pngcairo size 640,420 font "Sans,9" noenhanced
set output output
colours = "#1f5fa8 #2a8a3e #c8321e"
nf = words(frequencies)

set multiplot title "Every code, model steps and transistor points"
set grid ytics
set xrange [0:63]
set xtics 0,16,64
set xlabel "Code"
set tmargin at screen 0.92
set bmargin at screen 0.30

set lmargin at screen 0.09
set rmargin at screen 0.47
set ylabel "Output amplitude in 50 ohm (V)"
set key at screen 0.09,0.15 left top Left reverse vertical maxrows 4
plot for [c=1:words(corners)] for [f=1:nf] data."/model_amplitude.dat" index (c-1)*nf+f-1 \
        using 1:2 with steps lw 1 dt c lc rgb word(colours, f) notitle, \
    for [t=1:words(transistor)] data."/codes_amplitude.dat" index t-1 using 1:2 \
        with points pt 7 ps 0.3 lc rgb word(colours, int(word(transistor, t))) notitle, \
    for [f=1:nf] NaN with lines lw 1 lc rgb word(colours, f) title word(frequencies, f)." GHz"

set lmargin at screen 0.59
set rmargin at screen 0.97
set ylabel "Phase from code 63 (deg)"
set key at screen 0.59,0.15 left top Left reverse vertical maxrows 4
plot for [c=1:words(corners)] for [f=1:nf] data."/model_phase.dat" index (c-1)*nf+f-1 \
        using 1:2 with steps lw 1 dt c lc rgb word(colours, f) notitle, \
    for [t=1:words(transistor)] data."/codes_phase.dat" index t-1 using 1:2 \
        with points pt 7 ps 0.3 lc rgb word(colours, int(word(transistor, t))) notitle, \
    for [c=1:words(corners)] NaN with lines lw 1 dt c lc rgb "black" title "model ".word(corners, c), \
    NaN with points pt 7 ps 0.3 lc rgb "black" title "transistors, ff_cold"
unset multiplot
