# Switch-driver operating point at slow

## 1. Cause

The phases bench failed at slow with "Transient op failed, timestep too small" after gmin and
source stepping had failed. Typical and fast converged. The likely cause is the latches: at t = 0 the
clock is low, so P2 is low and every latch A is opaque, and each opaque latch is a bistable pair
that gives the operating-point solver two equal solutions.

## 2. Fix

The benches that hold the switch drivers (phases, pd, wake) start the transient with uic and
measure only after several clock periods, when every latch has been written by the phases. A
deck that needs an operating point with the drivers in it can set the latch nodes with .nodeset
instead.
