#!/usr/bin/env bash
# a stand-in for ngspice that fails a step at the stop time, once for a deck titled "* short once" and every
# time for "* short always", and runs the real one on any other deck
title=$(head -1 deck.sp)
stop=$(awk '/^\.tran /{sub("n$", "", $3); print $3 "e-09"}' deck.sp)
if [ "$title" = "* short always" ] || { [ "$title" = "* short once" ] && [ ! -e ngspice_short_of_stop.log ]; }; then
  echo "doAnalyses: TRAN:  Timestep too small; time = $stop, timestep = 2.5e-24: trouble with node \"b\""
  echo 'Error: incomplete or empty netlist'
  exit 1
fi
exec ngspice "$@"
