# ota1: nulling resistor and the slow settling tail

## 1. Cause

With the bias block in the benches, ota1 is slowest at slow (loop crossover 35 MHz) and has least phase
margin at fast. A nulling resistor long enough for 60° at fast (9 µm and more of rppd) puts the zero
below the crossover at slow, and the closed-loop pole that follows the zero leaves a tail. At 12 µm the
step error at 50 ns was 0.13 %.

## 2. Fix

Cc is 1.5 pF and the nulling resistor is 8 µm of rppd (1 µm wide), which gives 61° at fast and 0.012 %
at slow together with the stronger CMFB refresh. The margin on both rows is small. A nulling resistor
that tracks 1/gm of the second stage would widen it.
