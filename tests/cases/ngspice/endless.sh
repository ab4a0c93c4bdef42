#!/bin/sh
# ----------------------------------------------------------------------
# endless.sh    Fake ngspice that writes without end
# ----------------------------------------------------------------------

# never echoes the marker; stops when the reader closes the pipe
while read -r line; do
    case $line in
        "echo "*)
            while echo "Reference value :  4.24024e-10"; do :; done
            exit 0
            ;;
    esac
done
