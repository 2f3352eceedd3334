# int1: bootstrapped input switches stall the converter run

## 1. Failure

With bootstrapped NMOS input switches in int1, every 16-period conversion of the whole macro stopped
with "Timestep too small" a few nanoseconds after a P1D or P2D edge, at 4 µs to 18 µs into the run,
with ngspice naming VREF or no node. Runs with raised gmin, current tolerance, node shunts, more
iterations a step or a shorter first step moved the stop but did not remove it. The same run with the
three bootstrapped switches replaced by transmission gates passed the point where it had stopped.

## 2. Cause

Not found. The bootstrap holds two floating nodes, its cap and the gate, in a regenerative loop
with PMOS devices whose wells follow the boosted node, and the stop follows the edges that switch it.

## 3. Fix

The input switches and the bottom short are 8/24 µm transmission gates for now. They leave a dead band
near mid-rail at slow (see doc/switches.md), so the input switch row and conversions with a side near
mid-rail at slow are expected to miss until a bootstrap that simulates is found.
