#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/plots
rm -rf "$out"; mkdir -p "$out" doc/plots
# a missed row makes signoff sim exit non-zero; the plots need only the waveforms
signoff sim signoff/begonia.toml channel --corner tt --out "$out/channel" > "$out/channel.txt" || true
signoff sim signoff/begonia.toml linearity --out "$out/linearity" > "$out/linearity.txt" || true
wave=$out/channel/spec/channel/tt/channel_wave.txt
lin=$out/linearity/spec/linearity
for f in "$wave" "$lin"/tt/pulses.txt "$lin"/ss_cold/pulses.txt "$lin"/ff_hot/pulses.txt "$lin"/ss_hot/pulses.txt; do
  [ -s "$f" ] || { echo "plots: no $f"; exit 1; }
done

gnuplot <<GP
set terminal pngcairo size 900,560 font "sans,10" noenhanced
set output "doc/plots/channel_tt.png"
set multiplot layout 2,1 title "begonia-charge channel at tt, 1.8 V, 27 C (bench channel, core extracted)"
set ylabel "out (V)"
set xrange [0:204]
set grid
plot "$wave" using (\$1*1e6):2 with lines lw 1 title "out", \
     "$wave" using (\$1*1e6):(\$3/1.8*0.1+0.05) with lines lw 1 title "cmp (scaled)"
set xlabel "time (us)"
set ylabel "trim code"
set key left top
set yrange [-1:32]
plot "$wave" using (\$1*1e6):((\$5>0.9)*16+(\$6>0.9)*8+(\$7>0.9)*4+(\$8>0.9)*2+(\$9>0.9)) with steps lw 2 title "trim[4:0]", \
     "$wave" using (\$1*1e6):(\$4>0.9 ? 30 : 1/0) with lines lw 4 title "done"
unset multiplot
set output "doc/plots/gain_charge.png"
set multiplot layout 1,1
set title "Peak over charge at code 16, untrimmed (bench linearity, core extracted)"
set key right bottom
set xlabel "charge (fC)"
set ylabel "peak / charge (mV/fC)"
set logscale x
set xrange [0.4:60]
set xtics (0.5, 1, 2, 5, 10, 20, 30, 50)
set yrange [*:*]
plot "$lin/tt/pulses.txt" using 1:(\$2/\$1) with linespoints title "tt", \
     "$lin/ss_cold/pulses.txt" using 1:(\$2/\$1) with linespoints title "ss_cold", \
     "$lin/ff_hot/pulses.txt" using 1:(\$2/\$1) with linespoints title "ff_hot", \
     "$lin/ss_hot/pulses.txt" using 1:(\$2/\$1) with linespoints title "ss_hot"
unset multiplot
GP

make -s doc/plots/csa_core_layout.png
flow/run.sh > "$out/flow.txt"
convert build/flow/reports/sky130hd/cal_search/base/final_all.webp.png -resize 480x480 -colors 64 doc/plots/logic_layout.png
ls -l doc/plots
