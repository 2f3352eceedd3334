# int1: dead band of the input transmission gates at slow

## 1. Cause

The input switches were first transmission gates of 16/0.13 µm NMOS and 48/0.13 µm PMOS, eight times the
minimum gate. At ss, 1.08 V and −40 °C the NMOS stops conducting near 0.55 V and the PMOS only starts near
0.75 V, because both carry body effect at mid-rail. The on-resistance peaks at 198 kΩ at 0.68 V, against
1.2 kΩ at typical. Input levels from 0.55 V to 0.8 V lie inside the input range (common mode 0.3 V to
0.9 V, ±0.25 V a side), so a sample there settles to about one time constant in φ1. Widening the gate
does not help enough, since the resistance is exponential in the level there.

## 2. Fix

The input switches and the bottom-plate short are bootstrapped NMOS switches (`int1_boot`), which hold
the gate about VDDA above the input. The input switch now has 0.13 kΩ to 0.35 kΩ from 0.05 V to 1.03 V at
slow. The bottom short uses a 2 µm device, because it is bootstrapped from the P side alone and its
turn-on charge differs between the sides by the input.

## 3. Status

The bootstrapped switches were taken out while a stall of the whole-converter simulation was chased
(see convert-timestep.md), so the current int1 uses 8/24 µm transmission gates again and the dead band
at slow is open.
