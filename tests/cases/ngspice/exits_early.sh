#!/bin/sh
# ----------------------------------------------------------------------
# exits_early.sh    Fake ngspice that exits before the marker
# ----------------------------------------------------------------------

# reads up to the marker echo, answers part of it, then stops
while read -r line; do
    case $line in
        "echo "*)
            echo "Circuit: partial"
            echo "Doing analysis at TEMP = 25.000000"
            exit 3
            ;;
    esac
done
