#!/usr/bin/env bash
# a stand-in for ngspice that prints a negative capacitance for decap_study_4_one and made-up results otherwise
if grep -q '^xdut rail 0 decap_study_4_one$' deck.sp; then
  echo "result cap_ff -15.0"
else
  echo "result cap_ff 15.0"
fi
echo "result leak_pa 100.0"
