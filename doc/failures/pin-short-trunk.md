# Input-pin current from the trunk beside ota1's first stage

## 1. Failure

Row pin_short (peak current from VINP to VINN in the φ2 in which RST_INT rises) read 1.74 µA at fast,
1.24 µA at typical and 0.82 µA at slow against 1 µA in run CI4 and again in run CI5, with the mean
over the phase at 3 nA to 16 nA. At fast the peak was 1.58 µA to 1.74 µA at every input from −0.45 V
to 0.45 V, so it did not come from the input level. On the first drawn int1 the same row read
0.11 µA (run CI2).

## 2. Cause

The layout router places each trunk at the mean x of its net's stubs, and the redrawn rows put the
Metal4 trunk of vinn 0.87 µm from the trunk of ota1's first-stage output d1n and 1 µm from the boosted
gate of its own input switch, with the trunk of the phase line p2b 4 µm away. The extraction gave vinn 0.43 fF from the phase
line p2b and vinp none, 6.7 fF from vinn to d1n against 0.5 fF from vinp to d1p, and 2.3 fF from
vinn to its switch's gate against 0.66 fF on vinp. The pins run the whole height of the rows, and
only rails, not trunks, had a rule on their neighbours.

The window of the row ends 60 ns after RST_INT rises, where P2 already falls at fast. Weighting the
node waveforms of the fast run of section 4 (saved by a copy of the deck) with the capacitances of
the former extraction gives 1.75 µA of differential pin current at 59.9 ns, against the 1.74 µA that
CI5 measured: 1.69 µA of it through the 0.43 fF from p2b's edge, 0.04 µA from d1n and under 0.01 µA
from each other net. The same sum with the present extraction gives 0.01 µA.

## 3. Fix

layout/int1.py places the vinp and vinn trunks last, at a mirrored pair of x at least 3 µm from every
other trunk, and a pin's rail never lies on the track beside a rail of another net other than a
supply. The extraction then has no capacitance from p2b to either pin, 0.26 fF from vinn
to d1n and 0.29 fF from vinp to d1p, and 1.60 fF and 0.95 fF to the bottom plates bn and bp, mostly
the bootstrapped switch's own drain.

## 4. Runs

`signoff sim signoff/adc.toml convert` on the redrawn int1 (run P, with signal probes added to a copy
of the deck for the fast run): 0.117 µA at fast with vin −0.15 V (1.72 µA before), 0.409 µA at slow
with vin −0.45 V (0.82 µA in CI5), the same codes (445 and 265). With the trunks moved and no rail rule
the fast figure was 0.092 µA. Inside the window the pin current stays under 0.01 µA until P2 falls;
the 0.117 µA left is the start of that edge through the devices of the input switches, not through
the wiring. On the same drawing settle at slow gave 0.0181 % as its worst transfer (0.0177 % before)
and offset at typical −1.90 mV to 3.71 mV over 10 samples (−1.67 mV to 3.45 mV before). Run CI6
gave the same figures, and pin_short 0.409 µA at worst over its 15 conversions.
