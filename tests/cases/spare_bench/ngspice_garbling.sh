#!/usr/bin/env bash
# a stand-in for ngspice that runs the real one and garbles the first result it prints
set -o pipefail
ngspice "$@" | sed '0,/^result \([A-Za-z0-9_]*\) .*/s//result \1 4.5.6e-12/'
