#!/bin/sh
# Fake ngspice printing sweep.out
cat "${0%.sh}.out"
