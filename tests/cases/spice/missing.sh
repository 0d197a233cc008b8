#!/bin/sh
# Fake ngspice printing missing.out
cat "${0%.sh}.out"
