#!/usr/bin/env bash
# a stand-in for ngspice that runs the real one and drops the first result it prints
set -o pipefail
ngspice "$@" | sed '0,/^result [A-Za-z0-9_]* .*/{//d}'
