#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/technique
doc=${TECHNIQUE_DOC:-doc}
corners=${TECHNIQUE_CORNERS:-ss_hot tt}
chosen=80
nt=1
kappa=2
share=40
target=150
start=$(date +%s)
command -v gnuplot > /dev/null || { echo "technique: gnuplot is needed for the plot (apt-get install gnuplot-nox)"; exit 1; }
rm -rf "$out"; mkdir -p "$out" "$doc/plots"

# areas on a sqrt(2) grid through the chosen area; only W moves, so the pair keeps its length and ro
areas=${TECHNIQUE_AREAS:-$(awk -v a="$chosen" 'BEGIN { for (k = -7; k <= 2; k++) printf "%.3g ", a * 2 ^ (k / 2) }')}
case " $areas " in *" $chosen "*) ;; *) echo "technique: the areas leave out the chosen $chosen um2"; exit 1 ;; esac
areas=$(printf '%s\n' $areas | sort -g | xargs)

# signoff's noise deck at each corner, schematic core
for c in $corners; do
  signoff sim signoff/begonia.toml noise --corner "$c" --schematic --out "$out/deck_$c" > "$out/deck_$c.txt" || true
  [ -s "$out/deck_$c/spec/noise/$c/run.sp" ] && grep -q '^enc_e = ' "$out/deck_$c/spec/noise/$c/post.log" ||
    { tail "$out/deck_$c.txt"; echo "technique: signoff built no noise run at $c"; exit 1; }
done

runs=()
for c in $corners; do
  deck=$out/deck_$c/spec/noise/$c
  for a in $areas; do
    d=$out/$c/$a; mkdir -p "$d"
    cp "$deck/run.sp" "$d/"
    cp "$out/deck_$c/spice/.spiceinit" "$d/"
    w=$(awk -v a="$a" 'BEGIN { printf "%.6g", a / 0.5 }')
    sed -E "/^\.subckt csa_core /,/^\.ends/ { /^XM[12] / s/ w=160 / w=$w /I }" "$deck/cells.spice" > "$d/cells.spice"
    [ "$(grep -c -i -E "^XM[12] fold_[pn] (in|vref) tail vdd sky130_fd_pr__pfet_01v8 l=0\.5 w=$w nf=16 " "$d/cells.spice")" = 2 ] ||
      { echo "technique: the pair was not resized in $d/cells.spice"; exit 1; }
    runs+=("$d")
  done
done

# ngspice, two at once
printf '%s\n' "${runs[@]}" | xargs -P 2 -I{} sh -c 'cd {} && ngspice -b run.sp > run.log 2>&1' ||
  { echo "technique: an ngspice run failed (see $out/*/*/run.log)"; exit 1; }
for d in "${runs[@]}"; do
  tclsh tools/lfnoise.tcl --from "$d" --nt $nt --kappa $kappa > "$d/post.log" ||
    { cat "$d/post.log"; echo "technique: lfnoise failed on $d"; exit 1; }
done
for c in $corners; do
  cmp -s "$out/$c/$chosen/post.log" "$out/deck_$c/spec/noise/$c/post.log" ||
    { echo "technique: the $chosen um2 copy at $c does not reproduce signoff's run"; exit 1; }
done

# area, traps a device, flicker mean and bound, ENC mean and bound
for c in $corners; do
  for a in $areas; do
    awk -v a="$a" '{ v[$1] = $3 } END { printf "%s %.1f %.1f %.1f %.1f %.1f\n", a, v["traps_in"],
      v["enc_flicker_mean_e"], v["enc_flicker_e"], v["enc_mean_e"], v["enc_e"] }' "$out/$c/$a/post.log"
  done > "$out/$c.dat"
done

# smallest area whose column stays within a limit, log-log between points
cross() {
  awk -v col="$1" -v s="$2" '{ a[NR] = $1; f[NR] = $col } END {
    j = 0; for (i = 1; i <= NR; i++) if (f[i] > s) j = i
    if (j == 0) { printf "below %s (%.1f e- there)", a[1], f[1]; exit }
    if (j == NR) { printf "above %s (%.1f e- there)", a[NR], f[NR]; exit }
    t = (log(s) - log(f[j])) / (log(f[j+1]) - log(f[j]))
    printf "%.1f", exp(log(a[j]) + t * (log(a[j+1]) - log(a[j]))) }' "$out/$3.dat"
}
chosen_row() { awk -v a="$chosen" '$1 == a' "$out/$1.dat"; }

# a bound and a mean curve a corner
colours=(red blue dark-green orange)
curves=""
k=0
for c in $corners; do
  curves+="\"$out/$c.dat\" using 1:4 with linespoints lw 2 lc rgb \"${colours[k]}\" pt $((7 - 2 * k)) title \"$c, 3-sigma bound\", "
  curves+="\"$out/$c.dat\" using 1:3 with linespoints lw 1 lc rgb \"${colours[k]}\" pt $((6 - 2 * k)) dt 2 title \"$c, mean\", "
  k=$((k + 1))
done

gnuplot <<GP
set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output "$doc/plots/technique.png"
set title "Input pair's flicker term against its gate area (bench noise, schematic core)"
set xlabel "gate area a device (um2), L 0.5 um, 80 uA a side"
set ylabel "pair flicker (e- rms)"
set logscale x
set xrange [6:190]
set yrange [0:*]
set xtics (7, 10, 14, 20, 28, 40, 57, 80, 113, 160)
set grid
set key right top opaque
set arrow from $chosen, graph 0 to $chosen, graph 1 nohead dt 2 lc rgb "black"
set label "chosen $chosen um2" at $chosen, graph 0.06 right offset -0.5, 0
plot $curves $share with lines lw 1 lc rgb "black" title "share: $share e-"
GP

# the report
first=${corners%% *}
columns=$(for c in $corners; do printf ' %s |' "$c"; done)
row() { printf '| %s |' "$1"; for c in $corners; do printf ' %s |' "$(cross "$2" "$share" "$c")"; done; echo; }
{
  echo "\`make technique\` (tools/technique.sh) wrote this file on $(date +%F): bench noise at ${corners// / and }, schematic core with the input pair resized."
  echo
  echo "# The input pair sized for its statistical flicker noise: a sweep of its gate area"
  echo
  echo "Each side of the input pair (XM1 and XM2 of csa_core, pfet_01v8, L 0.5 um, 16 fingers) takes"
  echo "the gate area of the first column, W = area / 0.5 um; its current stays 80 uA a side (the tail"
  echo "of csa_amp) and every other device stays as drawn. Each row is the noise bench run with the kit's"
  echo "models at the corner, and tools/lfnoise.tcl on the run with nt = $nt trap per um² per decade and"
  echo "kappa = $kappa. Both are assumptions, from G. I. Wirth et al., \"Modeling of statistical"
  echo "low-frequency noise of deep-submicrometer MOSFETs\", IEEE Transactions on Electron Devices 52(7),"
  echo "2005: section III-A for the Poisson trap count N = nt x W x L x decades, section IV for the bound"
  echo "(mean plus three standard deviations holds at least 88.9% of channels by Chebyshev's inequality)."
  echo "Flicker is the pair's 1/f term alone and ENC the whole channel's, in e- rms; \"bound\" takes the"
  echo "flicker at its three-sigma bound."
  for c in $corners; do
    echo
    case $c in
      ss_hot) echo "## ss_hot: ss, 1.7 V, 85 C, the noise's worst corner" ;;
      tt) echo "## tt: 1.8 V, 27 C" ;;
      *) echo "## $c" ;;
    esac
    echo
    echo "| area_um2 | traps a device | flicker mean e- | flicker bound e- | ENC mean | ENC bound |"
    echo "|---|---|---|---|---|---|"
    awk '{ printf "| %s | %s | %s | %s | %s | %s |\n", $1, $2, $3, $4, $5, $6 }' "$out/$c.dat"
  done
  echo
  echo "## Three areas"
  echo
  echo "The pair's flicker term has a share of $share e- at its three-sigma bound at 85 C, so ss_hot"
  echo "decides and any other corner is shown beside it. Between sweep points an area is interpolated on"
  echo "a log scale, linearly in log area against log e- (the flicker term falls about as the area's"
  echo "inverse square root)."
  echo
  echo "| area a device, um² |$columns"
  echo "|---|$(for c in $corners; do printf -- '---|'; done)"
  echo "| chosen (the design) |$(for c in $corners; do printf ' %s |' "$chosen"; done)"
  row "smallest with the flicker bound within $share e-" 4
  row "smallest that sizing by the mean alone allows (mean within $share e-)" 3
  echo
  read -r _ n fm fb em eb <<< "$(chosen_row "$first")"
  echo "At the chosen $chosen um² each side holds $(printf %.0f "$n") traps at $first, and the flicker term is $fm e- at its"
  echo "mean and $fb e- at its bound, against the $share e- share; the channel's ENC is $em e- at the mean"
  echo "and $eb e- at the bound."
  reach=$(cross 6 "$target" "$first")
  case $reach in
    above*) echo "No swept area brings the ENC at the bound within the low-noise target of $target e- at $first." ;;
    below*) echo "Every swept area keeps the ENC at the bound within the low-noise target of $target e- at $first." ;;
    *) echo "The ENC at the bound stays within the low-noise target of $target e- down to $reach um² at $first." ;;
  esac
  for c in $corners; do
    read -r a e <<< "$(sort -g -k6 "$out/$c.dat" | head -1 | awk '{ print $1, $6 }')"
    echo "Of the swept areas the ENC at the bound is lowest at $a um² at $c ($e e-)."
  done
  echo "Below that area the pair's flicker and its falling gm add noise; above it, its gate capacitance."
  echo
  echo "\`plots/technique.png\`: the flicker term at its mean and bound against the area at each corner,"
  echo "with the share and the chosen area."
} > "$doc/technique.md"

echo "technique: $doc/technique.md and $doc/plots/technique.png in $(( $(date +%s) - start )) s"
