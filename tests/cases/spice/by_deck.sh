#!/bin/sh
# Fake ngspice printing the deck's "* say" lines and exiting with its "* exit" status
sed -n 's/^\* say //p' deck.sp
status=$(sed -n 's/^\* exit //p' deck.sp)
exit ${status:-0}
