# echo at the pad and at out, from the channel bench's table
set terminal pngcairo size 640,360 font ",9"
set output output
set xlabel "time (us)"
set ylabel "pad (mV)"
set y2label "out (mV)"
set ytics nomirror
set y2tics
set xrange [8.4:10.4]
set key top right
set grid
plot data using ($1*1e6):($2*1e3 - 36) every ::1 with lines title "pad less 36 mV", \
     data using ($1*1e6):($3*1e3 - 485) every ::1 axes x1y2 with lines title "out less 485 mV"
