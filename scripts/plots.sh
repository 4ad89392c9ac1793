#!/usr/bin/env bash
# usage: scripts/plots.sh [SPEC_DIR]
# Draws doc/plots/rf_corners.png from the sparam and noise runs of a signoff run
# (default build/signoff/gimclamp/spec), with the figures computed by scripts/plot_data.tcl.
# Outside CI; needs gnuplot.
set -euo pipefail
cd "$(dirname "$0")/.."
spec=${1:-build/signoff/gimclamp/spec}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

tclsh scripts/plot_data.tcl "$spec" "$work"

gnuplot <<PLOT
set terminal pngcairo size 900,640 font "sans,9"
set output "doc/plots/rf_corners.png"
set multiplot layout 2,2 title "gimclamp front end, schematic, signoff run at tt, slow and fast"
set grid
set key bottom right
set style data lines
corners = "tt slow fast"

# GAIN AND S11
set xlabel "frequency (GHz)"
set ylabel "gain, EMF to replica gate less 6 dB (dB)"
plot for [c in corners] "$work/ac_".c.".txt" using (\$1/1e9):2 title c
set ylabel "S11 (dB)"
plot for [c in corners] "$work/ac_".c.".txt" using (\$1/1e9):3 title c

# NOISE FIGURE
set ylabel "noise figure, source at 290 K (dB)"
plot for [c in corners] "$work/noise_".c.".txt" using (\$1/1e9):2 title c

# STABILITY
set logscale x
set xlabel "frequency (GHz)"
set ylabel "mu"
set key top right
plot for [c in corners] "$work/sp_".c.".txt" using (\$1/1e9):2 title c
unset multiplot
PLOT
echo "plots: wrote doc/plots/rf_corners.png"
