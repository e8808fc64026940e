#!/usr/bin/env bash
# before/after mismatch runs of the bias study: ./studies/runs.sh OUT CORES
out=$1; cores=$2
mkdir -p "$out"
for bench in dc "sp noise" ip3; do
    tag=${bench// /_}
    case $bench in ip3) n=16;; *) n=300;; esac
    start=$(date +%s)
    signoff sim studies/mismatch.toml $bench --schematic --samples $n -j "$cores" --out "$out/$tag" > "$out/$tag.txt" 2>&1
    echo "exit=$? seconds=$(( $(date +%s) - start ))" >> "$out/$tag.txt"
done
