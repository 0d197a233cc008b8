#!/bin/sh
# Fake ngspice that stops with status 3
echo "Error: deck.sp could not be read"
exit 3
