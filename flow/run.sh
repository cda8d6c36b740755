#!/usr/bin/env bash
# The logic through the stock OpenROAD flow: flow/run.sh [flow|plot]
# The work folder is build/flow, or FLOW_WORK; the flow's own tree in FLOW_HOME is only read.
# FLOW_CONFIG names a trial configuration in place of flow/config.mk.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
# Absolute paths, since the flow's make runs in FLOW_HOME
work=$(realpath -m "${FLOW_WORK:-$root/build/flow}")
config=$(realpath -m "${FLOW_CONFIG:-$root/flow/config.mk}")
cores=${NUM_CORES:-$(nproc)}
: "${FLOW_HOME:?FLOW_HOME must name the folder of the flow}"

results=$work/results/asap7/tunvik_logic/base

case "${1:-flow}" in
flow)
    mkdir -p "$work"
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" finish
    ;;
plot)
    # Routed block as a PNG, from the final database, by OpenROAD's own image export without a display
    mkdir -p "$root/doc/plots"
    raw=$work/flow_routed_full.png
    rm -f "$raw"
    QT_QPA_PLATFORM=offscreen FLOW_ODB="$results/6_final.odb" FLOW_PNG="$raw" \
        openroad -no_init -no_splash "$root/flow/plot.tcl"
    test -s "$raw" || { echo "no image from $results/6_final.odb" >&2; exit 1; }

    # A palette of 64 colours keeps the picture under 200 kB
    python3 -c 'import sys; from PIL import Image; Image.open(sys.argv[1]).convert("RGB").quantize(64).save(sys.argv[2], optimize=True)' \
        "$raw" "$root/doc/plots/flow_routed.png"
    ;;
*)
    echo "usage: flow/run.sh [flow|plot]" >&2
    exit 2
    ;;
esac
