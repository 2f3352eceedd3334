# int1: dead band of the input transmission gates at slow

## 1. Cause

The input switches were transmission gates, first 16/48 µm and later 8/24 µm. At ss, 1.08 V and −40 °C
the NMOS stops conducting near 0.55 V and the PMOS only starts near 0.75 V, because both carry body effect
at mid-rail. The on-resistance peaks at 198 kΩ at 0.68 V for 16/48 µm and at 46.9 kΩ for 8/24 µm, against
about 1.2 kΩ at typical, so a sample near mid-rail settled to about one time constant in φ1 and bench
settle read 0.117 % against 0.02 %. Widening the gate does not help enough, since the resistance is
exponential in the level there.

## 2. Fix

The input switches, the bottom short and the C21 sampling switches are bootstrapped NMOS switches
(cell bootsw), which hold the gate about 0.8·VDDA above the mean of the channel ends. An earlier
bootstrap of the project stopped the whole-converter run with 'Timestep too small'; that stop was later
traced to the ngspice retry at a NaN iterate of the OSDI devices (convert-timestep.md), which the step
breakpoints of bench convert avoid. With bootsw the input switch has 0.81 kΩ at worst over 0 V to 1.05 V
at slow and bench settle reads 0.0123 % at slow (`signoff sim signoff/adc.toml settle --corner slow`).
