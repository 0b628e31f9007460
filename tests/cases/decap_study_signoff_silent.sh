#!/usr/bin/env bash
# a stand-in for signoff that succeeds and writes no netlist
echo "nothing to extract"
