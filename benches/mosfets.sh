#!/bin/sh
# MOSFET instances of an expanded ngspice listing
# With one argument it prints their count, with a second (k) the names of the k-th group of 200.
# A listing with no MOSFET prints nothing, so that the deck's let fails and voids the run.
names=$(sed -n 's/^ *[0-9]* : \(m\.[^ ]*\) .*/\1/p' "$1")
if [ -z "$names" ]; then
    echo "no MOSFET in $1" >&2
    exit 1
fi
if [ $# -eq 1 ]; then
    printf '%s\n' "$names" | grep -c .
else
    printf '%s\n' "$names" | sed -n "$(( $2 * 200 + 1 )),$(( $2 * 200 + 200 ))p"
fi
