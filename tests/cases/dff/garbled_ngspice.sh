#!/bin/sh
# garbled_ngspice.sh -- an ngspice that prints every value as a broken number
while read -r command rest; do
    case $command in
        echo)  echo "$rest" ;;
        print) for name in $rest; do echo "$name = 1.8.0e+00"; done ;;
        quit)  exit 0 ;;
    esac
done
