# Bias start-up detector current

## 1. Cause

The start-up detector is an inverter on VBN whose pull-up stays on once the core runs. In the first
cut it was a single 0.15 µm / 20 µm PMOS, which carried 181 nA at fast (1.32 V, 105 °C) with the core
up. That is close to 2 % of the core current and far from the intended leakage-level draw.

## 2. Fix

The pull-up is now four 0.15 µm / 20 µm PMOS in series. The detector current is 45 nA at fast and
7 nA at slow. The weaker pull-up slows the start from states where arm begins low, which at first
delayed the wake from power-down as well (see the note on the bias start after power-down).
