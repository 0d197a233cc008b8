#!/bin/sh
# Fake ngspice printing nan.out
cat "${0%.sh}.out"
