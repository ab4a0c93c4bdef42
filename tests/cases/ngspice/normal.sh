#!/bin/sh
# ----------------------------------------------------------------------
# normal.sh    Fake ngspice with a clean measurement reply
# ----------------------------------------------------------------------

while read -r line; do
    case $line in
        quit)
            exit 0
            ;;
        "echo "*)
            echo "No. of Data Rows : 583"
            echo "ngspice 12 -> meas tran v_start find v(q) at=5.562e-09"
            echo "v_start             =  5.430469e-08"
            echo "delay               =  1.449768e-10 targ=  5.716e-09 trig=  5.571e-09"
            echo "v_end               =  1.200000e+00"
            echo "${line#echo }"
            ;;
    esac
done
