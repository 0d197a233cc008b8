#!/bin/sh
# Fake ngspice printing error_lower.out
cat "${0%.sh}.out"
