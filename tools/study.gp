# Plots of the size-ratio study after the FinFET inverter-chain study's Figs. 3, 5, 7 and 8, one PNG each.
# Called by tools/study_plots.sh with folder, corner, figure, edge and slew set by -e.
set datafile separator ","
set datafile columnheaders
set terminal pngcairo size 1100,480 font ",10" noenhanced
set grid
set key outside right top
set xtics 1
set xrange [0.5:5.5]

file(name) = folder . "/" . name . ".csv"
pick(load, x) = (strcol("stage1_edge") eq edge && column("slew_in_ps") == slew && column("ok") == 1 && \
                 (load < 0 || abs(column("cl_ff") - load) < 1e-6)) ? x : NaN
title_of(what) = sprintf("%s at %s, stage 1 input %s, %g ps", what, corner, edge, slew)
set output folder . "/" . figure . "_" . edge . ".png"

if (figure eq "fig3") {
  set multiplot layout 1,2
  set xlabel "copies of stage 2"
  set ylabel "fF"
  set title title_of("E1 stage 1 (a)")
  plot for [load in "2 5 20"] file("E1") using (pick(real(load), column("receiver_copies"))):"cin1_ff" \
         with linespoints title "Cin1, CL " . load . " fF", \
       for [load in "2 5 20"] file("E1") using (pick(real(load), column("receiver_copies"))):"cp1_ff" \
         with linespoints dashtype 2 title "Cp1, CL " . load . " fF"
  set title title_of("E1 stage 2 (b)")
  plot for [load in "2 5 20"] file("E1") using (pick(real(load), column("receiver_copies"))):"cin2_ff" \
         with linespoints title "Cin2, CL " . load . " fF", \
       for [load in "2 5 20"] file("E1") using (pick(real(load), column("receiver_copies"))):"cp2_ff" \
         with linespoints dashtype 2 title "Cp2, CL " . load . " fF"
  unset multiplot
}
if (figure eq "fig5") {
  set xlabel "copies of stage 2 (load to driver size ratio)"
  set ylabel "ps"
  set title title_of("E1 delays")
  plot for [load in "2 5 20"] file("E1") using (pick(real(load), column("receiver_copies"))):"d1_ps" \
         with linespoints title "d1, CL " . load . " fF", \
       for [load in "2 5 20"] file("E1") using (pick(real(load), column("receiver_copies"))):"d2_ps" \
         with linespoints dashtype 2 title "d2, CL " . load . " fF", \
       for [load in "2 5 20"] file("E1") using (pick(real(load), column("receiver_copies"))):"total_ps" \
         with linespoints dashtype 3 title "total, CL " . load . " fF"
}
if (figure eq "fig7") {
  set multiplot layout 1,2
  set xlabel "copies of stage 2"
  set ylabel "fF"
  set title title_of("Cin2, CL fixed (E1) and scaled (E2)")
  plot file("E1") using (pick(5, column("receiver_copies"))):"cin2_ff" with linespoints title "E1, CL 5 fF", \
       file("E2") using (pick(-1, column("receiver_copies"))):"cin2_ff" with linespoints title "E2, CL 5 fF a copy"
  set ylabel "ps"
  set title title_of("d1")
  plot file("E1") using (pick(5, column("receiver_copies"))):"d1_ps" with linespoints title "E1, CL 5 fF", \
       file("E2") using (pick(-1, column("receiver_copies"))):"d1_ps" with linespoints title "E2, CL 5 fF a copy"
  unset multiplot
}
if (figure eq "fig8") {
  set xlabel "copies of stage 1 (driver to load size ratio)"
  set ylabel "ps"
  set title title_of("E3 delays, CL 5 fF")
  plot file("E3") using (pick(-1, column("driver_copies"))):"d1_ps" with linespoints title "d1", \
       file("E3") using (pick(-1, column("driver_copies"))):"d2_ps" with linespoints title "d2", \
       file("E3") using (pick(-1, column("driver_copies"))):"total_ps" with linespoints title "total"
}
