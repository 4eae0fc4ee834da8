#!/bin/sh
# stands in for KLayout: exits cleanly without writing a report
exit 0
