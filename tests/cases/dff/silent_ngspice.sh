#!/bin/sh
# silent_ngspice.sh -- an ngspice that exits at once without a word
exit 0
