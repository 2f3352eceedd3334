# ota1: transfer not settled within 50 ns at slow

## 1. Failure

Bench settle takes the largest error of x1 from 50 ns after the start of φ2 to its end (56.5 ns), against
the held final value, over the step of the input and one DAC1 unit of the same sign (about 43 mV).

First, at slow on the extracted int1 with the bottom short mended (doc/failures/int1-bottom-short-boost.md),
every case of the third transfer from reset gave 0.25 % to 0.275 % against 0.02 %: common mode 0.25 V,
0.55 V and 0.8 V, either sign. The former bench read one instant at 50 ns at a common mode of 0.55 V
alone, which fell on a zero crossing of the ringing (0.0104 %).

Then, with ota1 redesigned (attempt 12 below), the third transfer from reset, with x1 ending near 0.13 V,
gave 0.0165 %, 0.0187 % and 0.0233 %, but the same step where a conversion takes it failed at every
common mode: 0.049 % to 0.050 % with x1 ending near 0.30 V (seventh transfer) and 0.059 % near 0.34 V
(eighth), in the deep cases that bench settle now takes (`signoff sim signoff/adc.toml settle --corner
slow`). A 16-period conversion makes most of its steps with x1 between 0.2 V and 0.32 V.

## 2. Cause

### 2.1 Ringing of the first ota1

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

### 2.2 Common mode still settling, read through the level of x1

With the ringing gone, what remained scaled with the level of x1, not with the step. The summing nodes
carry x1/A (A near 766 V/V at slow, 0.44 mV at 0.34 V of x1), and from 50 ns to the held value that
voltage still moved by about 4 %, which moves x1 by the same amount times (Ctop + CI1)/CI1.

The transfer kicks the common mode. In the seventh transfer of the case at 0.25 V (negative sign), the
bottom plates, which float in φ2 with only the bottom short across them, fall 90 mV in common mode in
the first 5 ns, and through the tops and CI1 the summing nodes and ota1's outputs fall about 70 mV.
The summing nodes follow the output common mode through CI1, since nothing else holds them in common
mode, so ota1's input common mode and its tail move with its output. The common mode then overshot:
50 ns into φ2 the output common mode was still 12 mV over its final value, cmc 2.6 mV over, and both
settled only over the next 150 ns. ota1's differential gain depends on both common modes once x1 is
large: at slow, with x1 at 0.34 V, a DC sweep of attempt 12's ota1 alone (schematic) gave −0.42 µV of summing-node voltage per
mV of output common mode (x1n sits at 0.18 V, where m5n's output conductance rises) and −0.20 µV per mV
of input common mode (the tail keeps about 0.22 V). That accounts for about half of the 17 µV to
20 µV that the summing nodes still moved after 50 ns; the rest was not separated.

The CMFB refreshed in φ2. Its refresh caps, as large as the sense caps, joined them at the start of φ2
through transmission gates of up to 50 kΩ at slow, so their charge sharing came on top of the kick.
Moving the refresh to φ1 took the error from 0.059 % to 0.029 % (attempt 22); an ideal continuous CMFB
in its place (cmc = vbc + k·(x1 common mode − VCM), k = 0.3) gave 0.017 %, and shrinking the refresh
caps alone helped, while shrinking the sense caps alone did not (attempts 16 to 20).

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
| 12 | as 7, common-mode load part at 1.8 × ib | drawn, six cases 0.0233 % | 68.7° to 72.6°, 65.7° | − |

Attempts 10 to 12 were drawn in layout/int1.py and run on their own extraction (`signoff sim
signoff/adc.toml settle --corner slow` and `... ota1_loop --corner C`). In attempt 7 the loads take 4.5
of the 5 × ib of each pair half, so the CMFB holds cmc under vbc and the output common mode under VCM.
On its extraction that gave 0.0109 % at slow for the third transfer, but the wake bench then read
ota1's output common mode 52 mV under VCM at fast, outside the 30 mV within which the bench takes a
common-mode loop as working.

From attempt 13 on, each row is attempt 12's drawn and extracted int1 at slow with devices edited in
place (an experiment deck outside the project, the deep case at 0.8 V and positive sign of bench
settle), and gives the error of the seventh and eighth transfers, with x1 ending near 0.30 V and
0.34 V. Rows marked diagnostic put an ideal part in and are not designs.

| Attempt | Change from attempt 12 | x1 0.30 V | x1 0.34 V |
|---|---|---|---|
| 12 | none | 0.050 % | 0.059 % |
| 13 | m5 88/0.55 µm | 0.045 % | 0.056 % |
| 14 | m5 80/1 µm | 0.042 % | 0.051 % |
| 15 | m5 160/1 µm | 0.038 % | 0.050 % |
| 16 | CMFB sense and refresh caps at twice and four times their area | 0.074 %, 0.111 % | 0.085 %, 0.124 % |
| 17 | CMFB sense and refresh caps at half and a quarter of their area | 0.039 %, 0.032 % | 0.045 %, 0.033 % |
| 18 | CMFB refresh caps alone at a quarter | 0.028 % | 0.033 % |
| 19 | CMFB sense caps alone at a quarter | 0.057 % | 0.066 % |
| 20 | ideal continuous CMFB, k = 1 and k = 0.3 (diagnostic) | 0.017 %, 0.016 % | 0.021 %, 0.017 % |
| 21 | ideal tail current (diagnostic) | 0.040 % | 0.046 % |
| 22 | CMFB refreshed in φ1 | 0.028 % (0.017 % at 0.25 V, negative) | 0.029 % (0.020 %) |
| 23 | as 22 with m5 80/1 µm | 0.016 % (0.0063 %) | 0.017 % (0.0088 %) |
| 24 | as 22 with m5 60/0.75 µm | 0.021 % | 0.022 % |
| 25 | as 22 with m5 160/1 µm | 0.011 % (0.0022 %) | 0.012 % (0.0041 %) |

Attempt 23 was then drawn and run on its own extraction (`signoff sim signoff/adc.toml settle --corner
slow`, `... ota1_loop --corner C`, `... wake --corner C`), and so was each row below.

| Attempt | Change from attempt 23 | Settle at slow, worst of 18 transfers | ota1 margin at fast | ota1 CM under VCM at fast, wake |
|---|---|---|---|---|
| 23 | none | 0.0093 % | 53.3° | 29.8 mV |
| 26 | zero resistor 4 µm long (1.1 kΩ) | − | 49.2° | − |
| 27 | zero resistor 8 µm long (2.1 kΩ) | − | 41.2° | − |
| 28 | m5 60/0.75 µm | − | 60.5° | − |
| 29 | m5 64/0.8 µm | − | 59.1° | − |
| 30 | Miller caps 38 µm (2.1 pF) | 0.0218 % | 62.5° | 29.0 mV |
| 31 | as 30, common-mode load part at 1.9 × ib | 0.0177 % | 62.1° | 20.5 mV |

m5's gate on d1 grew from 24 µm² to 80 µm² in attempt 23 and lowered the second pole, so the margin at
fast fell under 60°. A longer or shorter zero resistor lost margin, and a smaller m5 gave it back only
where attempt 24 showed the settling lost. Larger Miller caps gave the margin back at the cost of
speed (attempt 30), and a common-mode load part of 1.9 × ib, which lifts ota1's output common mode
toward VCM, took back part of that (attempt 31).

## 4. Status

Attempt 31 is built (cells/ota1.spice, cells/int1.spice) and drawn (layout/int1.py): the CMFB of int1
refreshes in φ1, while ota1 only holds x1, m5 is 80/1 µm, the Miller caps 2.1 pF and the common-mode
load part 1.9 × ib. On its extraction bench settle at slow gives 0.0123 % for the third transfer from
reset, 0.0170 % for the seventh and 0.0177 % for the eighth (worst of both signs and the three common
modes), so the settling rows are met at every level and common mode, with a margin of about 12 % on
the worst transfer (x1 ending near 0.34 V at 0.8 V). The margin is thin because the Miller caps that
hold the phase margin at fast slow the transfer at slow; m5 and the caps trade the two rows. ota1_loop
gives 71.4°, 76.0° and 62.1° at typical, slow and fast, and the wake bench reads ota1's output common
mode 21 mV under VCM at fast and 3 mV at slow. The crossing runs of doc/crossings.md were not repeated
on this design.
