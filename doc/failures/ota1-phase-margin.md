# ota1: phase margin under 60° at typical and fast

## 1. Failure

Bench ota1_loop measures ota1 in every configuration it meets inside int1 and int2, biased by the bias
cell. Where a bootstrapped switch is closed (the φ2 transfer with the bottom short, and the C21 sampling
in φ1 of sub-period 0) the loop gain comes from current injected at the summing nodes and the outputs in
a clocked transient. The φ2 transfer has 58.7° at typical and 50.6° at fast, and the C21 sampling 60.6°
and 52.7°, against 60°. The hold and reset configurations meet the row. The first bench, which injected a
voltage in φ2 alone, had read 61.2° at fast, about 18° high in hold and reset against a broken-loop run.

## 2. Cause

The output pole of ota1, set by the second-stage current against the load of about 2.3 pF (C21 sampling)
or the φ2 network, lies near the crossover at fast. The Miller cap and zero resistor trade the margin at
fast against the settling of bench settle at slow (0.02 % in 50 ns), because a larger cap lowers the
crossover at slow as well.

## 3. Attempts

Each point was run as `signoff sim signoff/adc.toml ota1_loop --corner fast` and `signoff sim
signoff/adc.toml settle --corner slow`, on a copy of the tree for each point.

| Attempt | Second stage | Miller cap, zero resistor | PM at fast, worst | settle at slow |
|---|---|---|---|---|
| 1 | 100 µA a side (as built) | 31.6 µm, 8 µm (as built) | 50.6° | 0.0123 % |
| 1 | 100 µA | 36.6 µm, 8 µm | 62.5° (AC) | 0.26 % |
| 1 | 100 µA | 36.6 µm, 7 µm | 60.1° (AC) | 0.086 % |
| 1 | 100 µA | 35.5 µm, 7 µm | 57.9° (AC) | 0.019 % |
| 1 | 100 µA | 37.5 µm, 10 µm | 65.3° | 0.75 % |
| 2 | 150 µA | 31.6 µm, 8 µm | 55.9° | 0.030 % |
| 2 | 150 µA | 31.6 µm, 6 µm | 54.8° | 0.0042 % |
| 3 | 150 µA | 34 µm, 7 µm | 62.6° | 0.056 % |
| 3 | 150 µA | 34 µm, 8 µm | 62.4° | 0.090 % |
| 3 | 150 µA | 36 µm, 7 µm | 67.4° | 0.119 % |

With 150 µA a side ota1_loop also failed its operating point at slow (gmin and source stepping both
failed), so that bench would need a power-up start before the larger stage could be taken.

## 4. Status

The redesign for settling (doc/failures/ota1-settling.md) took the first-stage loads' gates off d1 and
shortened the second stage, which moved the zero resistor's pole far above the crossover. On the
redrawn and extracted int1 the worst configuration now has 70.8° at typical, 72.6° at slow (72.6° in
φ2) and 65.7° at fast (reset), and the common-mode loop 75° or more
(`signoff sim signoff/adc.toml ota1_loop --corner C`). The row ota1_pm is met and left
signoff/pending.
