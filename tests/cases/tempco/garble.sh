#!/bin/sh
# Fake ngspice: run ngspice and garble the printed tc_ppm
ngspice "$@" | sed 's/^tc_ppm = .*/tc_ppm = 1.2.3/'
