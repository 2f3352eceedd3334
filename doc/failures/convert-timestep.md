# convert: step control stalls on VREF

## 1. Failure

Whole-macro conversions stopped with "Timestep too small" about 4 ns after a CLK edge, where the
delayed phases close the DAC switches to VREF, at 4 µs to 18 µs into the run. ngspice named VREF or
no node, and every rppd on VREF reported a Newton iterate beyond its 9.9e9 V model limit, so the
solution had diverged rather than met a hard corner of a device. Raised gmin, current tolerance and
node shunts, more iterations a step, a shorter first step, trapezoidal integration and a tighter
pivot threshold each moved the stop but did not remove it.

## 2. Cause

Not found. The stop came first with bootstrapped input switches in int1, and one run with
transmission gates in their place passed the point where it had stopped, so the bootstrapped switches
were replaced. Conversions with the transmission gates then stopped the same way in two of five runs
at typical in CI. A rerun of one of them with the KLU solver in place of the sparse solver passed that
point.

## 3. Status

Open. The convert bench runs ngspice with KLU, but the sign-off runs with KLU stalled as well, at other
inputs and at one point where the sparse solver had stalled too (slow, −0.45 V, 8.006 µs), so neither
solver is a fix. The conversions that finish are within 1.5 codes of the ideal transfer at typical.
The input switches are still transmission gates, which have a dead band near mid-rail at slow
(doc/switches.md), and the bootstrapped switches, which met the settling and switch rows at slow,
should come back once the stall is understood.
