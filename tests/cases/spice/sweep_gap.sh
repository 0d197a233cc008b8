#!/bin/sh
# Fake ngspice printing sweep_gap.out
cat "${0%.sh}.out"
