#!/bin/sh
# ----------------------------------------------------------------------
# error_line.sh    Fake ngspice that reports an error line
# ----------------------------------------------------------------------

while read -r line; do
    case $line in
        quit)
            exit 0
            ;;
        "echo "*)
            echo "Error: unknown subcircuit sg13g2_dlhq_9 in line xdut"
            echo "v_start             =  1.199981e+00"
            echo "${line#echo }"
            ;;
    esac
done
