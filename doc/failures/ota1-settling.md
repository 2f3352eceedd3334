# ota1: transfer not settled within 50 ns at slow

## 1. Failure

Bench settle takes the largest error of x1 from 50 ns after the start of φ2 to its end (56.5 ns), against
the held final value, over the step of the input and one DAC1 unit of the same sign (43.3 mV). At slow
on the extracted int1, with the bottom short mended (doc/failures/int1-bottom-short-boost.md), every case
gave 0.25 % to 0.275 % against 0.02 %: common mode 0.25 V, 0.55 V and 0.8 V, either sign. The former
bench read one instant at 50 ns at a common mode of 0.55 V alone, which fell on a zero crossing of the
ringing (0.0104 %).

## 2. Cause

The error of the case at 0.55 V, against the time from the start of φ2, is below (sum is the
differential summing-node voltage).

| Time | 2 ns | 3 ns | 10 ns | 15 ns | 30 ns | 45 ns | 50 ns | 55 ns | 60 ns |
|---|---|---|---|---|---|---|---|---|---|
| Error | −257 % | −455 % | −18 % | +142 % | −7.2 % | +0.46 % | +0.26 % | +0.03 % | −0.03 % |
| sum | −71 mV | −164 mV | −5.6 mV | +55 mV | −2.9 mV | +0.03 mV | −0.05 mV | −0.14 mV | −0.17 mV |

The bottom short moves the input and DAC charge within 3 ns, faster than any OTA can follow, so the
summing nodes and x1 kick by about four times the step. ota1 then rang with a period near 25 ns and an
envelope time constant near 4.4 ns, about 63° of margin, and needed about ten envelope time constants
to come from the kick down to 0.02 %. The ringing came from the first stage. Its loads were
cross-coupled NMOS halves of 30 µm² each with d1 near 0.35 V, and the second stage (68/2 µm) copied
them at the same length, so d1 carried well over 1 pF of gate. The pole of the zero resistor against
that node sat near the crossover, and the bias spread (6.0 µA at slow, 16.8 µA at fast) moved every
compensation choice at both corners together (doc/failures/ota1-phase-margin.md).

## 3. Attempts

Each attempt was run on int1's extracted netlist with ota1's devices replaced by the candidate
schematic and every extracted capacitor kept, at slow (settle), and with `signoff sim signoff/adc.toml
ota1_loop --corner C --schematic` for the margin in φ2. Settle is the case at 0.55 V and positive sign
unless the row says six cases.

| Attempt | Change | Settle at slow | Margin slow, fast | Gain slow, fast |
|---|---|---|---|---|
| 0 | as built | 0.29 % | 67.0°, 50.7° | 58.4 dB, − |
| 1 | CMFB through a PMOS into d1 | − | − | latched, wrong sign of the common-mode loop |
| 2 | loads as current sources, m6 fixed from ib | − | − | latched with x1 at VDDA |
| 3 | loads as current sources, the CMFB on part of the loads and on m6 | 0.032 % | 69° and 69° (lumped bench) | 56.3 dB, 52.1 dB |
| 4 | as 3, tail at 2 µm, loads at 3 µm, m5 48/0.6 µm | 0.014 % | 76.4°, 72.0° | 57.6 dB, 53.5 dB |
| 5 | as 4, m5 at 0.8 µm and weak diode halves on d1 | 0.018 % | 65° and 59° (lumped bench) | 58.3 dB, 54.2 dB |
| 6 | as 5, m5 back at 0.6 µm | 0.144 % | − | the diode halves add positive feedback under the kick |
| 7 | as 4 with m5 44/0.55 µm and the tail 240/2 µm | 0.0068 %, six cases 0.0094 % | 81.8°, 76.5° | 57.6 dB, 53.8 dB |
| 8 | as 7 with a larger common-mode load part | 0.0116 % | − | x1 common mode 14 mV further off |
| 9 | as 7 with degenerated diode halves on d1 | six cases 0.0146 % | 78.0°, 74.0° | 57.7 dB, 53.7 dB |
| 10 | as 7, common-mode load part raised to 2 × ib, so the loads take the whole 5 × ib of each pair half | drawn, six cases 0.041 % | 70.3°, 64.3° | − |
| 11 | as 10 with the tail at 360/1.5 µm (W/L 240) for more headroom | drawn, six cases 0.049 % | 69.3°, 63.9° | − |
| 12 | as 7, common-mode load part at 1.8 × ib | drawn, six cases 0.0233 % | see section 4 | − |

Attempts 10 to 12 were drawn in layout/int1.py and run on their own extraction (`signoff sim
signoff/adc.toml settle --corner slow` and `... ota1_loop --corner C`). Settling tracked three things:
the gate capacitance on d1, the headroom of the tail at slow (about 0.23 V), and the offset of the
output common mode from VCM. In attempt 7 the loads take 4.5 of the 5 × ib of each pair half, so the
CMFB holds cmc under vbc and the output common mode under VCM. On its extraction that gave 0.0109 % at
slow, but the wake bench then read ota1's output common mode 52 mV under VCM at fast, outside the
30 mV within which the bench takes a common-mode loop as working, so the row wake_cm failed. Raising
the common-mode part to 2 × ib (attempt 10) centred the common mode (within 10 mV of VCM at every
corner in the wake bench), but in bench settle x1's common mode then rose to 27 mV over VCM during the
three transfers at slow, and the error grew to 0.041 %. A wider tail (attempt 11) did not take that
sensitivity away.

## 4. Status

Attempt 12 is built (cells/ota1.spice) and drawn (layout/int1.py). The first-stage loads are current
sources whose gates are off d1: a fixed part of three times ib a side mirrored from ib, and a part of
1.8 times ib a side that the CMFB sets through cmc, which also drives the output loads as before. d1
then carries only the second stage (44/0.55 µm) and the zero resistor, whose pole moves near 400 MHz.
The input pair grew to 160/1 µm a side, in weak inversion, so the loads and the pair's flicker refer
less to the input. The tail is ten times ib.

On the drawn and extracted int1, bench settle at slow gives 0.0165 % at a common mode of 0.25 V,
0.0187 % at 0.55 V and 0.0233 % at 0.8 V (worst of both signs), so the row settling and its project
row at 0.8 V stay open in signoff/pending with 0.0233 %, against 0.27 % before the redesign. The wake
bench reads ota1's output common mode 26 mV under VCM at fast and 2 mV under it at slow. Meeting both
needs an output common mode that holds near VCM at every corner and does not rise during a run of
transfers at slow, for example a CMFB that corrects more of the error in each period, which was not
tried.
