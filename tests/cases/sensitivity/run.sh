#!/bin/sh
# Fake ngspice printing the canned output named after its run folder, and failing without one
out="${0%/*}/$(basename "$PWD").out"
if [ ! -f "$out" ]; then
    echo "Error: no canned output for $(basename "$PWD")"
    exit 1
fi
cat "$out"
