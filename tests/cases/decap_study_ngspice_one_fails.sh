#!/usr/bin/env bash
# a stand-in for ngspice that fails the run of decap_study_8_one and prints made-up results for any other deck
if grep -q '^xdut rail 0 decap_study_8_one$' deck.sp; then
  echo "Error: no such model: nokit_pmos"
  exit 1
fi
echo "result cap_ff 15.0"
echo "result leak_pa 100.0"
