#!/bin/sh
# test input of tests/drift_rtc.test: stands in for the signoff command, which the test puts first
# on PATH. It prints a figure line of the bench for each corner in $STUB_CORNERS with the drift
# $STUB_DRIFT, and exits with $STUB_STATUS; it simulates nothing
for corner in $STUB_CORNERS; do
    echo "temperature $corner: supply=1.2, freq_mhz=3.98, drift_ppm=$STUB_DRIFT, drift_slope_ppm=76.4"
done
exit "$STUB_STATUS"
