# ota2: output common mode and current over the corners

## 1. Cause

The SC CMFB holds cmc − VCM equal to VBC − VCM, so the output common mode only sits at VCM when the
second stage sinks exactly the current of the VBC copies at cmc = VBC. The second stage was 1 µm long
and mirrored from 8 µm first-stage loads, so that ratio moved with the process. The output common mode
was 38 mV above VCM at typical and far above it at slow.

At slow a second effect holds the fault in place. In reset and in the loop bench the OTA inputs sit at
the output common mode, so a high output raises the input pair, which squeezes the tail. With the pair
bulk at VDDA the body effect left the tail only about 0.1 V at 1.08 V and −40 °C in the bench's
operating point, so its current fell and the output rose further.

A shared length alone is not enough. Unless the widths also keep the second stage at four times a
load half, it sinks far more or far less than the 10 µA of the output loads, and the outputs go to a
supply.

## 2. Fix

Every first-stage load half is a stack of four 6/2 µm segments, and each second-stage device is one
such segment. The stack behaves as a 6/8 µm device (48 µm² for offset), and the second stage mirrors
four times its current at the same length, 10 µA a side. The pair bulk is tied to the tail, and the
bias diode and tail are twice as wide, which leaves the tail about 0.3 V at slow. The output common
mode now stays within 4.1 mV of VCM at all three corners, the OTA draws 35 to 37 µA, and the int2 step
settles to 0.026 % after six windows at slow (0.156 % before).

## 3. Bench

The operating point of the ota2 loop bench never converged at slow, and ngspice fell back to a
transient operating point with the 1 MH loop inductors still open. The earlier slow figures were taken
around that state. The int2 part of the deck now starts powered down, every node has a 1 TΩ leak and
gmin is 1e-11 S, so the AC loops get a true operating point.
