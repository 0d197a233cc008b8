#!/bin/sh
# Fake ngspice printing garbled.out
cat "${0%.sh}.out"
