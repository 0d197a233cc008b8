#!/bin/sh
# Fake ngspice printing aborted.out
cat "${0%.sh}.out"
