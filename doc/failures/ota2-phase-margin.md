# ota2: phase margin under 60° while x2 drives the flash

## 1. Failure

Bench ota2_loop measures ota2 in the φ2 transfer, the hold, φ1 of sub-period 6 (x2 sampled onto the
flash caps) and reset at β = 1, inside int2 with the flash cell on x2 and biased by the bias cell. The
flash sampling configuration has the least margin, 39.8° at typical and 35.9° at fast with the first
compensation (0.46 pF, 36 µm of rppd), against 60°. Reset was also under 45° at typical and fast.

## 2. Cause

The second stage carries 10 µA a side, and the seven flash cap pairs on x2 pull its output pole below the
crossover. The first bench had measured only the transfer, with ideal bias sources.

## 3. Attempts

Each point was run as `signoff sim signoff/adc.toml ota2_loop --corner C` at the three corners.

| Attempt | Change | Flash sampling PM, typical / slow / fast | Reset PM, typical / slow / fast |
|---|---|---|---|
| 1 | as built, 0.46 pF, 36 µm | 39.8° / 44.2° / 35.9° | 44.0° / 51.7° / 38.3° |
| 2 | 0.63 pF, 42 µm (kept) | 51.3° / 57.0° / 46.8° | 52.6° / 62.3° / 47.3° |
| 3 | 0.63 pF, 42 µm, second stage 30 µA a side | not read (reset 39.7° / 46.9° / 38.0°) | worse than attempt 2 |

A larger Miller cap (0.8 pF) slowed the int2 step at slow to 0.59 % against the 0.1 % budget.

## 4. Status

Attempt 2 is kept: ota2_reset_pm now holds at every corner and the int2 step settles to 0.055 % at slow.
ota2_pm stays open in signoff/pending with its figures. Isolating the flash caps from x2 during sampling,
or a second stage sized together with its compensation for that load, was not tried.
