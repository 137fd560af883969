#!/bin/sh
# A fake ngspice for the retry test of benches/staircase.py (tests/staircase.rs). It stops on a
# time step too small where FAKE_TRAP or FAKE_GEAR says fail for the deck's method, fails with an
# error of another kind where it says error, and otherwise copies FAKE_WAVEFORM as the deck's output.
if grep -q '^\.option method = trap' staircase.sp; then mode=$FAKE_TRAP; else mode=$FAKE_GEAR; fi
case "$mode" in
  fail) echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21"; echo "tran simulation(s) aborted"; exit 1 ;;
  error) echo "Error: unknown subckt: xdut"; exit 1 ;;
esac
cp "$FAKE_WAVEFORM" staircase.txt
echo "Transient analysis time = 1"
