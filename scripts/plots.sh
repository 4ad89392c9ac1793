#!/usr/bin/env bash
# usage: scripts/plots.sh [--draw] [rf] [esd] [iv] [layout]
# --draw skips the runs and draws from the tables that the last runs left in build/plots/data.
# Outside CI. Needs gnuplot with the pngcairo terminal (Debian's gnuplot-nox) and, for the
# layout plots, KLayout's Python module. Runs go to build/plots, PNGs to doc/plots.
set -euo pipefail
cd "$(dirname "$0")/.."
run=1
if [ "${1:-}" = "--draw" ]; then run=0; shift; fi
parts=${*:-rf esd iv layout}
runs=build/plots
data=$runs/data
plots=doc/plots
mkdir -p "$runs" "$data" "$plots"

command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed" >&2; exit 1; }
gnuplot -e 'set terminal' 2>&1 | grep -q pngcairo || { echo "plots: gnuplot has no pngcairo terminal" >&2; exit 1; }

# RF AND NOISE
# signoff sim exits non-zero when a row is missed. The curves are still drawn, and
# plot_data.tcl stops on any table that the run did not write.
rf() {
    local command="signoff sim signoff/gimclamp.toml sparam noise -j 2 --samples 0"
    if [ $run = 1 ]; then
        $command --out $runs/rf > $runs/rf.log 2>&1 || echo "plots: $command exited non-zero, see $runs/rf.log" >&2
        tclsh scripts/plot_data.tcl $runs/rf/spec $data
    fi
    gnuplot <<PLOT
set terminal pngcairo size 900,420 font "sans,9" noenhanced
set output "$plots/rf_corners.png"
set multiplot layout 1,2 title "Extracted core, run: $command"
set grid
set key bottom right
set style data linespoints
set pointsize 0.4
set xlabel "frequency (GHz)"
set xrange [2.4:2.4835]
set ylabel "gain, EMF to replica gate less 6 dB (dB)"
plot for [corner in "tt slow fast"] "$data/ac_".corner.".txt" using (\$1/1e9):2 title corner
set key top right
set ylabel "S11 (dB)"
plot for [corner in "tt slow fast"] "$data/ac_".corner.".txt" using (\$1/1e9):3 title corner
unset multiplot

set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output "$plots/nf_corners.png"
set title "Noise figure, source at 290 K, extracted core\\nrun: $command"
set key top left
set ylabel "noise figure (dB)"
plot for [corner in "tt slow fast"] "$data/noise_".corner.".txt" using (\$1/1e9):2 title corner

set output "$plots/mu_corners.png"
set title "Stability, pad to replica gate, extracted core\\nrun: $command"
set style data lines
set logscale x
set xrange [0.01:20]
set yrange [0.9:*]
set key top left
set ylabel "mu"
plot for [corner in "tt slow fast"] "$data/sp_".corner.".txt" using (\$1/1e9):2 title corner, 1 title "mu = 1" dashtype 2 lc "black"
PLOT
    echo "plots: wrote $plots/rf_corners.png, nf_corners.png and mu_corners.png"
}

# HBM ZAPS
zaps() {
    [ $run = 0 ] || tclsh scripts/plot_esd.tcl $runs/esd $data
    gnuplot <<PLOT
set terminal pngcairo size 900,420 font "sans,9" noenhanced
set output "$plots/esd_zaps.png"
set multiplot layout 1,2 title "2 kV HBM into the unpowered pad, tt, 85 C, extracted core\\nrun: signoff sim signoff/gimclamp.toml esd_pos esd_neg --corner tt --at temp=85, decks rerun with wrdata"
set grid
set style data lines
set xlabel "time (ns)"
set ylabel "voltage (V)"
set logscale x
set xrange [0.1:5000]
set key top right
set title "+2 kV"
plot "$data/esd_pos.txt" using 1:2 title "RFIN pad", "" using 1:3 title "VDD"
set key bottom right
set title "-2 kV"
plot "$data/esd_neg.txt" using 1:2 title "RFIN pad", "" using 1:3 title "VDD"
unset multiplot
PLOT
    echo "plots: wrote $plots/esd_zaps.png"
}

# CLAMP I-V
# The model bench leaves clamp_iv_model.txt and clamp_iv_extracted.txt (current A, pad voltage V,
# side p to VDD or n from VSS) in its run folder, and the newest pair at tt is drawn. Both are
# taken through the pad wiring, so their curves lie right of the clamps' own forward sweeps.
model_curves() {
    local table=$1 name=$2 title=$3 style=$4 side
    for side in p n; do
        awk -v side=$side '$1 + 0 == $1 && $2 + 0 == $2 && $3 == side { print $1, $2 }' "$table" > $data/${name}_$side.txt
        if [ -s $data/${name}_$side.txt ]; then
            curves="$curves, \"$data/${name}_$side.txt\" using 2:1 title \"$title, clamp_$side with pad wiring\" $style"
        fi
    done
}

iv() {
    [ $run = 0 ] || tclsh scripts/plot_iv.tcl $runs/iv $data
    local model_table model_dir title
    model_table=$(ls -t build/signoff/*/spec/model/tt/clamp_iv_model.txt 2>/dev/null | head -n 1 || true)
    title="Pad clamp forward I-V, extracted (signoff sim of clamp_n_forward and clamp_p_forward)"
    curves=""
    if [ -n "$model_table" ]; then
        model_dir=$(dirname "$model_table")
        model_curves "$model_table" iv_model_tt "model, tt" 'lw 2 lc "black"'
        [ -n "$curves" ] || { echo "plots: $model_table holds no numeric rows" >&2; exit 1; }
        title="$title\\nagainst the model at tt, $model_dir"
        if [ -f "$model_dir/clamp_iv_extracted.txt" ]; then
            model_curves "$model_dir/clamp_iv_extracted.txt" iv_model_bench_tt "extracted, tt" 'dashtype 3 lw 2 lc "gray40"'
        fi
    else
        title="$title\\nno model curve: no model bench run has written clamp_iv_model.txt"
    fi
    gnuplot <<PLOT
set terminal pngcairo size 720,500 font "sans,9" noenhanced
set output "$plots/clamp_iv.png"
set title "$title"
set grid
set style data lines
set xlabel "forward drop, pad to rail (V)"
set ylabel "current (A)"
set yrange [0:1.4]
set key top left
plot "$data/iv_clamp_n_tt.txt" using 2:1 title "clamp_n, tt" lc "dark-violet", \\
     "$data/iv_clamp_n_slow.txt" using 2:1 title "clamp_n, slow" lc "dark-violet" dashtype 2, \\
     "$data/iv_clamp_n_fast.txt" using 2:1 title "clamp_n, fast" lc "dark-violet" dashtype 3, \\
     "$data/iv_clamp_p_tt.txt" using 2:1 title "clamp_p, tt" lc "dark-green", \\
     "$data/iv_clamp_p_slow.txt" using 2:1 title "clamp_p, slow" lc "dark-green" dashtype 2, \\
     "$data/iv_clamp_p_fast.txt" using 2:1 title "clamp_p, fast" lc "dark-green" dashtype 3 $curves
PLOT
    echo "plots: wrote $plots/clamp_iv.png"
}

# DRAWN BLOCKS
layout() {
    "${PYTHON_EXE:-/opt/eda/bin/python3}" scripts/plot_layout.py build/gds $plots
}

for part in $parts; do
    case $part in
        rf) rf ;;
        esd) zaps ;;
        iv) iv ;;
        layout) layout ;;
        *) echo "plots: unknown part $part" >&2; exit 2 ;;
    esac
done
