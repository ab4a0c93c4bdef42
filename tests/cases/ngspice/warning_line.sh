#!/bin/sh
# ----------------------------------------------------------------------
# warning_line.sh    Fake ngspice that prints a plain warning
# ----------------------------------------------------------------------

while read -r line; do
    case $line in
        quit)
            exit 0
            ;;
        "echo "*)
            echo "Warning: v_start: no such vector, the old value is used"
            echo "v_start             =  1.199981e+00"
            echo "${line#echo }"
            ;;
    esac
done
