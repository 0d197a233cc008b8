#!/bin/sh
# Fake ngspice printing good.out
cat "${0%.sh}.out"
