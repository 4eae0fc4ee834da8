#!/bin/sh
# stands in for KLayout: never finishes
exec sleep 60
