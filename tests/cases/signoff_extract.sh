#!/bin/sh
# Stands in for signoff extract: writes the named cell's netlist afresh and records the arguments.
echo "$@" > extract.args
echo "* $3, extracted again" > "build/extracted/$3.spice"
