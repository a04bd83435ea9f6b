# Datasheet plots from the records

if (!exists("records")) records = "build/records/tt/spec/lambda_sweep/tt"
set datafile commentschars "#"
set datafile missing "NaN"
set terminal pngcairo size 560,400 font ",9"
set grid
set key bottom right

# transfer and deviation from the end-point line
set output "doc/transfer.png"
set title "Transfer at tt, t0 = 2 clocks (lambda sweep record)"
set xlabel "video step (mV)"
set ylabel "held output (V)"
set y2label "deviation from the end-point line (% of span)"
set y2tics
set ytics nomirror
plot records."/transfer.txt" using ($1*1000):2 with lines lw 2 title "model output, 256 levels", \
     "" using ($1*1000):3 axes x1y2 with lines lw 1 title "model deviation", \
     records."/levels.txt" using ($1*1000):4 axes x1y2 with points pt 7 ps 1.2 title "transistor deviation, 16 levels, extracted core"
unset y2label
unset y2tics
set ytics mirror

# gain and noise against lambda
set output "doc/lambda.png"
set terminal pngcairo size 560,560 font ",9"
set multiplot layout 2,1
set title "Gain against lambda at tt, code 8 (lambda sweep record)"
set xlabel "lambda_{eff}"
set ylabel "gain"
set key bottom right
plot records."/lambda_snr.txt" using 1:2 with lines lw 2 title "model, tau0 swept at t0 = 4 clocks", \
     records."/lambda_modes.txt" using 2:4 with points pt 7 ps 1.2 title "transistors, extracted core, t0 = 1 to 4 clocks", \
     "" using 2:3 with points pt 6 ps 1.6 title "model, t0 = 1 to 4 clocks"
set title "Input-referred noise against lambda at tt (model and .noise estimate)"
set ylabel "noise (uV rms)"
set key top right
set logscale y
set yrange [10:1000]
plot records."/lambda_snr.txt" using 1:3 with lines lw 2 title "model, every term, tau0 swept at t0 = 4 clocks", \
     "" using 1:5 with lines lw 2 title "model, the term ahead of the filter alone", \
     "" using 1:6 with lines dt 2 lw 2 title "Table I white-noise law, scaled at lambda = 1", \
     records."/lambda_modes.txt" using 2:6 with points pt 7 ps 1.2 title "noise bench (.noise estimate), t0 = 1 to 4 clocks", \
     "" using 2:7 with points pt 6 ps 1.6 title "model, t0 = 1 to 4 clocks"
unset multiplot
unset logscale y
set autoscale y

# noise terms in every mode
set output "doc/noise_terms.png"
set terminal pngcairo size 560,400 font ",9"
set title "Input-referred noise terms at tt (noise bench .noise estimate)"
set xlabel ""
set ylabel "noise (uV rms)"
set key top right
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set xtics rotate by -30 noenhanced
set yrange [0:*]
set offsets 0, 0, graph 0.1, 0
plot records."/noise_terms.txt" using 2:xtic(1) title "t0 = 1", \
     "" using 3 title "t0 = 2", "" using 4 title "t0 = 3", "" using 5 title "t0 = 4"
