#!/bin/sh
# ----------------------------------------------------------------------
# silent.sh    Fake worker program that exits before its ready line
# ----------------------------------------------------------------------

echo "0 loading"
exit 1
