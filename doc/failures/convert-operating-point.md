# convert: no operating point for the whole macro

## 1. Cause

The first conversion run stopped before its transient: gmin and source stepping both failed on the
operating point of tmadc. The switch-driver latches and the SR latches of the flash are bistable, and
with every block present the solver found no start.

## 2. Fix

The convert bench ramps VDDA and VDDD from zero in 20 ns and starts the transient with uic, so every run
begins from a power-up with RST_N low. The logic holds power-down until REQ, so every node has been
driven by its own circuit long before wake-up.
