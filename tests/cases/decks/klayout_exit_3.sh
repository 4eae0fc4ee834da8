#!/bin/sh
# stands in for KLayout: stops with exit code 3 and writes no report
echo "ERROR: deck crashed" >&2
exit 3
