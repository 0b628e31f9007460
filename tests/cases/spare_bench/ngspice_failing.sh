#!/usr/bin/env bash
# a stand-in for ngspice whose run fails before any result
echo "Error: the stand-in stops the run"
exit 1
