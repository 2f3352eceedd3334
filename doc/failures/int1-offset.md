# int1: input-referred offset over 6 mV at 3 sigma

## 1. Failure

Bench offset reads the input-referred offset from the drift of x1 and x2 over two periods at 0 V, ten
mismatch samples at typical. The drawn int1 gave 8.41 mV (mean plus three sigma) in the CI run of
8acffdf, against 6 mV. The schematic gave 5.67 mV with the same seeds. Both runs have a sigma near
2.2 mV. The extracted netlist numbers its devices differently, so the two runs draw different samples,
and the layout's own share is small: 0.69 mV at typical without mismatch, against −0.19 mV on the
schematic (layout/README.md, section 4).

## 2. Cause

A gate shift of 1 mV was placed on one device at a time in a copy of the offset deck at typical,
without mismatch, and the offset read against the same deck with no shift (0.004 mV). The shift is a
threshold step of the same size and opposite sign. The kit's mismatch is 3.9 mV·µm for the lv NMOS and
2.2 mV·µm for the lv PMOS, divided by the root of the gate area.

| Device | Offset per mV | Gate area, µm² | Sigma of its threshold, mV | Share of the variance |
|---|---|---|---|---|
| ota1 input pair, each side | 2.60 | 60 | 0.28 | 23 % |
| ota1 first-stage loads, each of four | 1.31 | 30 | 0.71 | 73 % |
| ota2 input pair, each side | 0.90 | 60 | 0.28 | 3 % |
| ota2 loads, each stack of four | 0.24 | 4 × 12 | 0.56 (stack mean) | 1.5 % |
| ota1 second stage | −0.10 | 136 | 0.33 | under 0.1 % |
| ota1 output load (CMFB side) | −0.08 | 80 | 0.44 | under 0.1 % |
| rst and topi switches | under 0.02 | | | under 0.1 % |

These add to a sigma of 2.18 mV, so mean plus three sigma is near 6.5 mV on any ten samples. At ota1's
input the sigma is 0.82 mV (0.40 mV from the pair, 0.71 mV from the loads), against the 0.4 mV that the
plan budgets for ota1 (turnaround_monitor_adc architecture, section 4, ota1). The gain
of 2.6 from ota1's input is the ratio of the top-plate capacitance (Cin, Cu and about 80 fF of wiring,
1.38 pF) to Cin (0.5 pF). The tops swing between VCM in φ1 and the summing node in φ2, so each
transfer carries ota1's offset on the whole top-plate capacitance. The first-stage loads run at about
the same gm/I as the input pair, so each half adds about half the pair's share.

## 3. Attempts

The schematic attempts were run as `signoff sim signoff/adc.toml offset --corner typical --schematic`,
`... ota1_loop --corner fast --schematic` and `... settle --corner slow --schematic`.

| Attempt | Change | Offset, 3 sigma | ota1_pm at fast | settle at slow |
|---|---|---|---|---|
| 1 | drawn int1, quiet nets and pair halves on shared tracks (as built) | 8.41 mV, layout | 46.0° | 0.0069 % |
| 2 | loads 30u/4u, the same W/L at four times the area | 7.33 mV, schematic | 38.6° | 2.71 % |
| 3 | loads 30u/4u and the second stage 136u/4u, so both keep one L | 9.88 mV, schematic | 21.6° | 17.98 % |

In attempt 2 the loads and the second stage no longer share one L, so the second-stage current drifts
from its design over the corners, and at slow the output common mode sat 32 mV off VCM. Attempt 3 keeps
the ratio but puts about 1.5 pF more gate on d1, which brings the second pole under the crossover. Its
mean offset of 3.2 mV is the error of the unsettled transfers, not mismatch.

## 4. Status

The locked row takes ten samples, and its pass on the drawn int1 in the CI run of commit d20cdc9
(−2.54 mV to 5.12 mV) rested on that draw. Bench offset_phi2 reads ota1's offset at the summing nodes
in a held φ2 and refers it to the input by Ctop/Cin = 2.76, over 40 samples of the extracted int1 at
typical. With ota1 as above it gave a mean of 0.37 mV and a sigma of 2.34 mV, 7.40 mV against 6 mV.

The redesign for settling (doc/failures/ota1-settling.md) also acts on the offset. The input pair grew
to 160/1 µm a side in weak inversion, so its gm per current nearly doubled, and the first-stage loads
are current sources of 3 µm length with about 200 µm² and 135 µm² a side. Their offset then refers to
ota1's input with gm_load/gm_pair well under one. On the redrawn int1 the same bench gives a sigma of
1.16 mV at the input (0.42 mV at the summing nodes) and −3.54 mV to 3.40 mV over 40 samples
(`signoff sim signoff/adc.toml offset_phi2 --corner typical --samples 40`), inside ±6 mV. The project
row offset_phi2 holds it. The stretch row (±3 mV) is still missed.
