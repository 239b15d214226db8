# ---------------------------------------------------------------------------
# datasheet.gp -- the datasheet's typical curves
# ---------------------------------------------------------------------------
#
# Called by 'make datasheet-plots' with the run folders as variables:
# lock_tt, lock_ss, lock_ff (extracted lock runs), model_tt (model bench run),
# records_tt, records_ss, records_ff (model records runs) and out (folder).

set terminal pngcairo size 640,420 font "DejaVu Sans,9" noenhanced
set grid lc rgb "#dddddd"
set key top right box opaque

corners = "tt_1v80_27 ss_1v62_m40 ff_1v98_125"
colour(i) = word("#1f77b4 #d62728 #2ca02c", i)

# ---- Lock transient ----------------------------------------------------------

set output out."/lock_transient.png"
set multiplot layout 3,1 title "Enable, band search and lock (EN at 0.23 us)"
set lmargin 10
set xrange [0:16.5]
unset xlabel
set ylabel "VCTRL (V)"
set yrange [0.7:0.95]
plot lock_tt."/record.dat" using ($1*1e6):2 with lines lc rgb colour(1) title "tt, extracted", \
     lock_ss."/record.dat" using ($1*1e6):2 with lines lc rgb colour(2) title "ss, extracted", \
     lock_ff."/record.dat" using ($1*1e6):2 with lines lc rgb colour(3) title "ff, extracted", \
     model_tt."/model_record.dat" using ($1*1e6):2 with lines dt 2 lw 1.5 lc rgb "black" title "tt, model"
set ylabel "band code"
set yrange [-0.5:15.5]
set ytics 0,4,15
plot lock_tt."/record.dat" using ($1*1e6):3 with steps lc rgb colour(1) title "tt", \
     lock_ss."/record.dat" using ($1*1e6):3 with steps lc rgb colour(2) title "ss", \
     lock_ff."/record.dat" using ($1*1e6):3 with steps lc rgb colour(3) title "ff"
set ylabel "DONE"
set yrange [-0.2:1.2]
set ytics 0,1,1
set xlabel "time (us)"
plot lock_tt."/record.dat" using ($1*1e6):4 with steps lc rgb colour(1) title "tt", \
     lock_ss."/record.dat" using ($1*1e6):4 with steps lc rgb colour(2) title "ss", \
     lock_ff."/record.dat" using ($1*1e6):4 with steps lc rgb colour(3) title "ff"
unset multiplot
set ytics autofreq
set autoscale

# ---- Bands ------------------------------------------------------------------------

set output out."/band_curves.png"
set title "VCO frequency of every band code (extracted VCO)" noenhanced
set xlabel "VCTRL (V)"
set ylabel "frequency (MHz)"
set xrange [0.45:1.15]
set yrange [*:*]
set key top left noenhanced
set arrow 1 from 0.45,64 to 1.15,64 nohead dt 3 lc rgb "black"
plot for [k=0:15] "< grep '^band' ".records_tt."/records.txt" \
         using 3:($2 == k ? $4 : NaN) with linespoints pt 7 ps 0.4 lc rgb colour(1) \
         title (k == 0 ? "tt_1v80_27" : ""), \
     for [k=0:15] "< grep '^band' ".records_ss."/records.txt" \
         using 3:($2 == k ? $4 : NaN) with linespoints pt 7 ps 0.4 lc rgb colour(2) \
         title (k == 0 ? "ss_1v62_m40" : ""), \
     for [k=0:15] "< grep '^band' ".records_ff."/records.txt" \
         using 3:($2 == k ? $4 : NaN) with linespoints pt 7 ps 0.4 lc rgb colour(3) \
         title (k == 0 ? "ff_1v98_125" : "")
unset arrow 1

# ---- Pump ---------------------------------------------------------------------------

set output out."/pump_current.png"
set title "Pump current against VCTRL (extracted pump, 5 uA reference)"
set xlabel "VCTRL (V)"
set ylabel "current (uA)"
set xrange [0.45:1.15]
set key bottom center
plot records_tt."/cp.dat" using 1:($2*1e6) with lines lc rgb colour(1) title "up, tt", \
     records_tt."/cp.dat" using 3:($4*1e6) with lines dt 2 lc rgb colour(1) title "down, tt", \
     records_ss."/cp.dat" using 1:($2*1e6) with lines lc rgb colour(2) title "up, ss", \
     records_ss."/cp.dat" using 3:($4*1e6) with lines dt 2 lc rgb colour(2) title "down, ss", \
     records_ff."/cp.dat" using 1:($2*1e6) with lines lc rgb colour(3) title "up, ff", \
     records_ff."/cp.dat" using 3:($4*1e6) with lines dt 2 lc rgb colour(3) title "down, ff"
