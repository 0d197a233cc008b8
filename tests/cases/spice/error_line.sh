#!/bin/sh
# Fake ngspice printing error_line.out
cat "${0%.sh}.out"
