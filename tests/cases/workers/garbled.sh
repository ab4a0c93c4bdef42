#!/bin/sh
# ----------------------------------------------------------------------
# garbled.sh    Fake worker program whose worker writes an untagged line
# ----------------------------------------------------------------------

echo "0 @@ready 1"
while read -r line; do
    case $line in
        quit)
            exit 0
            ;;
        "@ "*)
            echo "0 @@done"
            ;;
        "fork "*)
            echo "0 @@forked 1 4242"
            ;;
        "1 echo "*)
            echo "half a line from worker 1"
            ;;
    esac
done
