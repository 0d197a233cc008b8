#!/bin/sh
# Fake ngspice printing twice.out
cat "${0%.sh}.out"
