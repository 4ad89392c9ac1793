#!/usr/bin/env bash
# usage: scripts/plots.sh [SPEC_DIR]
# Draws doc/plots/rf_corners.png from the sparam and noise runs of a signoff run
# (default build/signoff/gimclamp/spec). Outside CI; needs gnuplot.
set -euo pipefail
cd "$(dirname "$0")/.."
spec=${1:-build/signoff/gimclamp/spec}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for corner in tt slow fast; do
    for file in "$spec/sparam/$corner/ac.txt" "$spec/sparam/$corner/sp.txt" \
                "$spec/noise/$corner/noise.txt" "$spec/noise/$corner/gain.txt"; do
        [ -s "$file" ] || { echo "plots: $file is missing" >&2; exit 1; }
    done
    cp "$spec/sparam/$corner/ac.txt" "$work/ac_$corner.txt"
    cp "$spec/sparam/$corner/sp.txt" "$work/sp_$corner.txt"
    paste "$spec/noise/$corner/noise.txt" "$spec/noise/$corner/gain.txt" > "$work/noise_$corner.txt"
done

gnuplot <<PLOT
set terminal pngcairo size 900,640 font "sans,9"
set output "doc/plots/rf_corners.png"
set multiplot layout 2,2 title "gimclamp front end, schematic, signoff run at tt, slow and fast"
set grid
set key bottom right
set style data lines
corners = "tt slow fast"
k = 1.380649e-23

# GAIN AND S11
# 1 V EMF behind 50 ohm, so the reflection is 2 v(rfin) - 1
set xlabel "frequency (GHz)"
set ylabel "gain, EMF to replica gate less 6 dB (dB)"
plot for [c in corners] "$work/ac_".c.".txt" every ::1 using (\$1/1e9):(20*log10(sqrt(\$4**2 + \$5**2)) - 6) title c
set ylabel "S11 (dB)"
plot for [c in corners] "$work/ac_".c.".txt" every ::1 using (\$1/1e9):(20*log10(sqrt((2*\$2 - 1)**2 + (2*\$3)**2))) title c

# NOISE FIGURE
set ylabel "noise figure, source at 290 K (dB)"
plot for [c in corners] "$work/noise_".c.".txt" every ::1 using (\$1/1e9):(10*log10(\$2**2/(4*k*290*50*(\$4**2 + \$5**2)))) title c

# STABILITY
s11(a,b) = a + {0,1}*b
mu(a,b,c,d,e,f,g,h) = (1 - abs(s11(a,b))**2)/(abs(s11(g,h) - (s11(a,b)*s11(g,h) - s11(c,d)*s11(e,f))*conj(s11(a,b))) + abs(s11(c,d)*s11(e,f)))
set logscale x
set xlabel "frequency (GHz)"
set ylabel "mu"
set key top right
plot for [c in corners] "$work/sp_".c.".txt" every ::1 using (\$1/1e9):(mu(\$2,\$3,\$4,\$5,\$6,\$7,\$8,\$9)) title c
unset multiplot
PLOT
echo "plots: wrote doc/plots/rf_corners.png"
