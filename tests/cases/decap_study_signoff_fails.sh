#!/usr/bin/env bash
# a stand-in for signoff whose extraction of the first candidate fails
echo "extracting decap_study_4_both"
echo "FAIL  decap_study_4_both: lvs: nokit_pmos has no match in the layout"
exit 1
