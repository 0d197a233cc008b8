#!/bin/sh
# Fake ngspice printing inf.out
cat "${0%.sh}.out"
