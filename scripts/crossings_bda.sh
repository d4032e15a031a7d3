#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings_bda.sh  Op and startup benches of the BDA at the crossings
# ----------------------------------------------------------------------------
# Usage: scripts/crossings_bda.sh [BUILD]   (BUILD defaults to build/bda)
#
# The decks of `bitwain netlist` run on the stand-in, BUILD/bda_extracted.spice,
# in a scratch folder. Their nodesets name the schematic's thermal nodes, which
# the stand-in does not have, so they are taken out.
set -euo pipefail

build=${1:-build/bda}
bitwain=target/release/bitwain
crossings="slow_cold fast_hot_low res_low_hbt_slow res_high_hbt_fast"
for file in "$build/design.toml" "$build/bda_extracted.spice" "$bitwain"; do
    [[ -f $file ]] || { echo "crossings_bda.sh: $file is missing" >&2; exit 1; }
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$build/design.toml" "$work/"
for corner in $crossings; do
    "$bitwain" netlist "$work" --corner "$corner"
done
cp "$build/bda_extracted.spice" "$work/bda.spice"

status=0
for corner in $crossings; do
    folder="$work/decks/$corner"
    for bench in op startup; do
        sed -i '/^\.nodeset/d' "$folder/$bench.sp"
        if ! (cd "$folder" && ngspice -b "$bench.sp" > "$bench.log" 2>&1); then
            echo "$corner $bench: ngspice failed" >&2
            tail -n 20 "$folder/$bench.log" >&2
            status=1
            continue
        fi
        grep -E '^(idd_fwd_ma|idd_rev_ma|vce_max_v|vce_on_min_v|off_pair_fwd_ua|off_pair_rev_ua|tail_vds_margin_v|bias_ct_headroom_v|tail_ratio) = ' "$folder/$bench.log" \
            | sed "s/^/$corner $bench /"
    done
done
exit $status
