# Flash thresholds lost to the fire kick

## 1. Failure

The first flash had 50 fF sampling caps, 1 µm tap switches, a 3/0.4 µm input pair and bare ladder
taps. At typical only comparator 3 found its threshold within ±13.5 mV. The outer comparators decided
against a 10 mV input, and the comparator inputs sat near 0.40 V at the fire instead of 0.27 V.

## 2. Cause

When the tail of a StrongARM turns on, the input-pair sources rise by about 0.4 V and kick the
floating cap tops up by about 0.25 V. The kick passes through the sampling caps into the taps, which
see 30 to 50 kΩ of ladder, and the taps were still settling from the switch-over to the ladder 2 ns
earlier. Comparator 0 has its caps on tap 4 and tap 16, whose switches have unequal on-resistance, so
the common-mode kick turned into a differential error larger than the signal. The ladder's slowest
mode is near 10 ns, so waiting for the taps is not possible within the P2 to P2D delay.

## 3. Fix

Each used tap (4, 6, … 16) carries 2 pF of cap_cmim to VSSA, the sampling caps are 100 fF, the tap
switches are 4 µm NMOS or wider and the input pair is 2/0.4 µm. The tap kick that depends on x2 is then
under 4 mV, and the comparator inputs sit at 0.275 V before the fire. The decoupling adds about
0.009 mm² of MIM area.
